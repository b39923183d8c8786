closed-loop transfer measurement with no replica resistance, which must fail

.options num_threads=1
vdummy x 0 1
rdummy x 0 1

.control
op
compose vin values (-1) (-0.5) 0 0.5 1
compose vout values 0.99 0.495 0 (-0.495) (-0.99)
.include ../../benches/measure/transfer.inc
.endc
.end
