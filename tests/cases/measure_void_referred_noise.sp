referred noise measurement after a sweep of two frequencies, which leaves no spectrum and must fail

.options num_threads=1
vin in 0 dc 0 ac 1
r1 in out 10k
r2 out 0 30k noisy=0

.control
noise v(out) vin dec 1 10k 100k
.include ../../benches/measure/referred_noise.inc
.endc
.end
