open-loop gain measurement of an amplifier that never reaches 0 dB, which must fail

.options num_threads=1
vin in 0 dc 0 ac 1
g1 0 out in 0 1m
r1 out 0 500
c1 out 0 15.9155p

.control
ac dec 20 1 1g
let gain = db(v(out)/v(in))
.include ../../benches/measure/open_loop.inc
.endc
.end
