open-loop gain measurement against an amplifier whose second pole pulls the crossing below its gain-bandwidth

.options num_threads=1
vin in 0 dc 0 ac 1
g1 0 out in 0 1m
r1 out 0 1meg
c1 out 0 15.9155p

* second pole at 5 MHz
ebuf buf 0 out 0 1
rpole buf pole 1k
cpole pole 0 31.831p

.control
ac dec 20 1 1g
let gain = db(v(pole)/v(in))
.include ../../benches/measure/open_loop.inc

* 10 MHz of gain-bandwidth from the first pole, the crossing at 6.25 MHz
if abs(crossing_mhz-6.25) < 0.05
  echo "PASS crossing_mhz"
else
  echo "FAIL crossing_mhz $&crossing_mhz, expected 6.25"
end
if abs(ugb_mhz-crossing_mhz) < 1e-6
  echo "PASS ugb_mhz from the crossing"
else
  echo "FAIL ugb_mhz $&ugb_mhz, expected the crossing's $&crossing_mhz"
end
.endc
.end
