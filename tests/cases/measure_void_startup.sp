start-up measurement on a ramp that never settles, which must fail

.options num_threads=1
vramp in 0 pwl(0 0 20u 1)
r1 in 0 1k

.control
tran 10n 20u
let startup_signal = v(in)
.include ../../benches/measure/startup.inc
.endc
.end
