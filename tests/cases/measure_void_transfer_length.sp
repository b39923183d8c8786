closed-loop transfer measurement with one point short on the output, which must fail

.options num_threads=1
vdummy x 0 1
rdummy x 0 1

.control
op
let resistor = 5k
compose vin values (-1) (-0.5) 0 0.5 1
compose vout values 0.99 0.495 0 (-0.495)
.include ../../benches/measure/transfer.inc
.endc
.end
