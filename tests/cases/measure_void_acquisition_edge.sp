acquisition measurement whose second closing edge never comes, which must fail

.options num_threads=1
vgate gate 0 pwl(0 0 100n 0 100.5n 1.8 600.5n 1.8 601n 0)
rload gate 0 1k

.control
tran 0.1n 1850n 0 0.1n
let acq_gate = v(gate)
let after1 = time gt 100.25n
let acq_diff = 1-0.3*after1*exp(-(time-100.25n)/10n)
let acq_common = 0.9+0*time
.include ../../benches/measure/acquisition.inc
.endc
.end
