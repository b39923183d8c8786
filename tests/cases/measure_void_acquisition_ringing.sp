acquisition measurement of an output that still rings at the end of the minus phase, which must fail

.options num_threads=1
vgate gate 0 pulse(0 1.8 100n 0.5n 0.5n 500n 1200n)
rload gate 0 1k

.control
tran 0.1n 1850n 0 0.1n
let acq_gate = v(gate)
let plus_phase = time lt 950n
let after1 = time gt 100.25n
let after2 = time gt 1300.25n
* 1 mV at 50 MHz on the minus phase
let acq_diff = plus_phase*(1-0.3*after1*exp(-(time-100.25n)/10n)) + (1-plus_phase)*(-1+1m*after2*sin(2*pi*50e6*time))
let acq_common = 0.9+0*time
.include ../../benches/measure/acquisition.inc
.endc
.end
