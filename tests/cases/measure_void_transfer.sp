closed-loop transfer measurement with the output missing, which must fail

.options num_threads=1
vdummy x 0 1
rdummy x 0 1

.control
op
let resistor = 5k
compose vin values (-1) (-0.5) 0 0.5 1
.include ../../benches/measure/transfer.inc
.endc
.end
