output common-mode error measurement with the negative output missing, which must fail

.options num_threads=1
vdummy x 0 1
rdummy x 0 1

.control
op
compose outp values 1.4 0.9 0.4
compose ref values 0.9 0.9 0.9
.include ../../benches/measure/cm_error.inc
.endc
.end
