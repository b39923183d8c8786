integrated output noise measurement over a single frequency, which must fail

.options num_threads=1
vin x 0 dc 0 ac 1
r1 x out 10k
c1 out 0 2p

.control
noise v(out) vin dec 1 100k 100k
.include ../../benches/measure/output_noise.inc
.endc
.end
