acquisition measurement with the output common mode missing, which must fail

.options num_threads=1
vgate gate 0 pulse(0 1.8 100n 0.5n 0.5n 500n 1200n)
rload gate 0 1k

.control
tran 0.1n 1850n 0 0.1n
let acq_gate = v(gate)
let plus_phase = time lt 950n
let acq_diff = plus_phase*1 + (1-plus_phase)*(-1)
.include ../../benches/measure/acquisition.inc
.endc
.end
