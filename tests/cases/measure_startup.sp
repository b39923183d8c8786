start-up measurement against RC responses of 1 us, rising from 0 and falling from 2 onto 1

.options num_threads=1
vstep in 0 pwl(0 0 1n 1)
r1 in rise 1k
c1 rise 0 1n ic=0
vhigh top 0 pwl(0 2 1n 1)
r2 top fall 1k
c2 fall 0 1n ic=2

.control
tran 10n 20u uic

* within 1 % after ln(100) time constants, 4.605 us
let startup_signal = v(rise)
.include ../../benches/measure/startup.inc
if abs(startup_us-4.605) < 0.02
  echo "PASS rising response"
else
  echo "FAIL rising response: startup_us $&startup_us, expected 4.605"
end

let startup_signal = v(fall)
.include ../../benches/measure/startup.inc
if abs(startup_us-4.605) < 0.02
  echo "PASS falling response"
else
  echo "FAIL falling response: startup_us $&startup_us, expected 4.605"
end
.endc
.end
