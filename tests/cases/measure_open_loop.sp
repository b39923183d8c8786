open-loop gain measurement against a single-pole amplifier of 60 dB and 10 MHz

.options num_threads=1
vin in 0 dc 0 ac 1
g1 0 out in 0 1m
r1 out 0 1meg
c1 out 0 15.9155p

.control
ac dec 20 1 1g
let gain = db(v(out)/v(in))
.include ../../benches/measure/open_loop.inc

if abs(gain_db-60) < 0.05
  echo "PASS gain_db"
else
  echo "FAIL gain_db $&gain_db, expected 60"
end
if abs(ugb_mhz-10) < 0.2
  echo "PASS ugb_mhz"
else
  echo "FAIL ugb_mhz $&ugb_mhz, expected 10"
end
.endc
.end
