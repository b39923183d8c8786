input noise measurement against a 10 kOhm resistor behind a noise gain of 2

.options num_threads=1
vin x 0 dc 0 ac 1
rx x 0 1k noisy=0
r1 a 0 10k
e1 out 0 a 0 2

.control
* 4kTR of 10 kOhm at 27 C is 12.875 nV/rtHz
noise v(out) vin dec 1 100k 100k
.include ../../benches/measure/input_noise.inc
if abs(amp_nv-12.875) < 0.01
  echo "PASS resistor noise"
else
  echo "FAIL resistor noise: amp_nv $&amp_nv, expected 12.875"
end
.endc
.end
