trim search step with the output difference missing, as after a failed operating point, which must fail

.options num_threads=1
vdummy x 0 1
rdummy x 0 1

.control
op
let code = 32
let weight = 32
.include ../../benches/measure/trim_step.inc
echo "code = $&code"
.endc
.end
