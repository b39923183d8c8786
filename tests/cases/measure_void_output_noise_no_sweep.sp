integrated output noise measurement after an ac run with no noise sweep, which must fail

.options num_threads=1
vin x 0 dc 0 ac 1
r1 x out 10k
c1 out 0 2p

.control
ac dec 20 10 1g
.include ../../benches/measure/output_noise.inc
.endc
.end
