trim_dac start-up: total unit current after a 2 us supply ramp, code at mid-scale

.options num_threads=1
.include $ROOT/ip/trim_dac.spice

* supplies and bias
vdd vdd 0 pwl(0 0 2u {vdd})
vcm vcm 0 pwl(0 0 2u 0.9)
iib ib 0 4u
vsearch search 0 0
vd5 d5 0 pwl(0 0 2u {vdd})

* outputs held at the cascode source level, with ammeters
vdrive drive 0 0.3
vout1 out1 drive 0
vout2 out2 drive 0

xdac out1 out2 vcm ib d5 0 0 0 0 0 search vdd 0 trim_dac

.control
save vout1#branch vout2#branch
tran 50n 60u
let startup_signal = vout1#branch + vout2#branch
.include $ROOT/benches/measure/startup.inc
.endc
.end
