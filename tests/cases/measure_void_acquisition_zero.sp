acquisition measurement with the outputs at 0 V differential, where the differential output never moves, which must fail

.options num_threads=1
vgate gate 0 pulse(0 1.8 100n 0.5n 0.5n 500n 1200n)
rload gate 0 1k

.control
tran 0.1n 1850n 0 0.1n
let acq_gate = v(gate)
let acq_diff = 0*time
let after1 = time gt 100.25n
let acq_common = 0.9-0.5*after1*exp(-(time-100.25n)/10n)
.include ../../benches/measure/acquisition.inc
.endc
.end
