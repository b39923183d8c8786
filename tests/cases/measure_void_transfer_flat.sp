closed-loop transfer measurement over a sweep whose input never moved, which must fail

.options num_threads=1
vdummy x 0 1
rdummy x 0 1

.control
op
let resistor = 5k
compose vin values 0 0 0 0 0
compose vout values 0.3m 0.3m 0.3m 0.3m 0.3m
.include ../../benches/measure/transfer.inc
.endc
.end
