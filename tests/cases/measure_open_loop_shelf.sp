open-loop gain measurement against an amplifier whose zero lifts the gain into a shelf above 0 dB

.options num_threads=1
vin in 0 dc 0 ac 1
g1 0 out in 0 1m
r1 out 0 1meg
c1 out 0 15.9155p

* lead network: zero at 8 MHz, pole at 60 MHz, dc loss made up by the buffer
ebuf buf 0 out 0 1
rlead buf lead 6.5k
clead buf lead 3.0607p
rdown lead 0 1k
e2 shelf 0 lead 0 7.5

.control
ac dec 20 1 1g
let gain = db(v(shelf)/v(in))
.include ../../benches/measure/open_loop.inc

* 60 dB, 10 MHz from the slope, the first crossing near 46.8 MHz
if abs(gbw_mhz-10.08) < 0.1
  echo "PASS gbw_mhz"
else
  echo "FAIL gbw_mhz $&gbw_mhz, expected 10.08"
end
if abs(crossing_mhz-46.8) < 1
  echo "PASS crossing_mhz"
else
  echo "FAIL crossing_mhz $&crossing_mhz, expected 46.8"
end
if abs(ugb_mhz-gbw_mhz) < 1e-6
  echo "PASS ugb_mhz from the slope"
else
  echo "FAIL ugb_mhz $&ugb_mhz, expected the slope's $&gbw_mhz"
end
.endc
.end
