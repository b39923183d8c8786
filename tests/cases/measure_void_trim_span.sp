trim span measurement with the offset at code 63 missing, which must fail

.options num_threads=1
vdummy x 0 1
rdummy x 0 1

.control
op
let offset0 = -5e-3
let offset31 = -0.1e-3
let offset32 = 0.1e-3
.include ../../benches/measure/trim_span.inc
.endc
.end
