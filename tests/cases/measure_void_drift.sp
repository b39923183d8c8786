offset drift with the hot offset missing, which must fail

.options num_threads=1
vdummy x 0 1
rdummy x 0 1

.control
op
let temperature_cold = -40
let temperature_hot = 85
let offset_cold = 300e-6
let offset_room = 100e-6
.include ../../benches/measure/drift.inc
.endc
.end
