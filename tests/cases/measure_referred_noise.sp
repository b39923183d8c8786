referred noise measurement against a 10 kOhm resistor seen through a divider of 0.75

.options num_threads=1 temp=27
vin in 0 dc 0 ac 1
r1 in out 10k
r2 out 0 30k noisy=0

.control
noise v(out) vin dec 1 100k 100k
.include ../../benches/measure/referred_noise.inc

* sqrt(4 k T R) at 300.15 K
let expected = sqrt(4*1.380649e-23*300.15*10e3)*1e9
if abs(amp_nv/expected-1) < 0.01
  echo "PASS thermal noise of 10 kOhm at the source"
else
  echo "FAIL thermal noise of 10 kOhm: amp_nv $&amp_nv, expected $&expected"
end
.endc
.end
