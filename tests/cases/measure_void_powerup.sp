power-up measurement with the supply missing, which must fail

.options num_threads=1
vref ref 0 pwl(0 0 50u 0.9)
rload ref 0 1k

.control
tran 10n 100u 0 10n
let pu_ref = v(ref)
let pu_outp = pu_ref
let pu_outn = pu_ref
.include ../../benches/measure/powerup.inc
.endc
.end
