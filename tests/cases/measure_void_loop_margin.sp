loop margin measurement of a loop gain that stays below 0 dB, which must fail

.options num_threads=1
vdummy x 0 dc 0 ac 1
rdummy x 0 1

.control
ac dec 40 10 2g
let s = j(2*pi*real(frequency))
let loopgain = 0.5/(1+s/(2*pi*1e6))
let tv = (loopgain+1)*1.5-1
let ti = (loopgain+1)*3-1
.include ../../benches/measure/loop_margin.inc
.endc
.end
