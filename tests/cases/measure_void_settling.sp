settling measurement of an output that still rings at 600 ns, which must fail

.options num_threads=1
vstep sin 0 pwl(0 -0.5 200n -0.5 201n 0.5)
rstep sin out 1k
cstep out 0 20p
vring ring out sin(0 5m 50meg)
vkick cm 0 0.9

.control
tran 0.1n 1000n 0 0.2n
let vout = v(ring)
let vcmo = v(cm)
.include ../../benches/measure/settling.inc
.endc
.end
