power-up measurement of a run that ends while the supply still ramps, which must fail

.options num_threads=1
vsupply supply 0 pwl(0 0 100u 1.8)
vref ref 0 pwl(0 0 100u 0.9)
rload supply 0 1k

.control
tran 10n 100u 0 10n
let pu_supply = v(supply)
let pu_ref = v(ref)
let pu_outp = pu_ref
let pu_outn = pu_ref
.include ../../benches/measure/powerup.inc
.endc
.end
