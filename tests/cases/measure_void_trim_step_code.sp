trim search step with the bit on trial clear in the code (38 with the 16 bit on trial), which must fail

.options num_threads=1
vdummy x 0 1
rdummy x 0 1

.control
op
let code = 38
let weight = 16
let difference = 1m
.include ../../benches/measure/trim_step.inc
echo "code = $&code"
.endc
.end
