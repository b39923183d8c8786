decision noise measurement on an inverting gain of 3 and a latch gain of 20 with one noisy 100 kOhm and 1 pF

.options num_threads=1 temp=27
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
eout out 0 sn sp 3
elatch drive 0 out 0 20
rlatch drive latch 100k
clatch latch 0 1p

.control
ac lin 1 10k 10k
let latch_ac = v(latch)
let out_ac = v(out)
let source_ac = v(sp)-v(sn)

noise v(latch) vsp dec 50 10k 1g
let latch_total = onoise_total
let latch_ac = ac1.latch_ac
let out_ac = ac1.out_ac
let source_ac = ac1.source_ac
.include ../../benches/measure/decision_noise.inc

* 4 k T R fc (atan(f2/fc)-atan(f1/fc)) at the latch, over a noise gain of 4 and a latch gain of 20
let fc = 1/(2*pi*100e3*1e-12)
let band = atan(1e9/fc)-atan(10e3/fc)
let expected = 1e6*sqrt(4*1.380649e-23*300.15*100e3*fc*band)/80
if abs(once_uv/expected-1) < 0.01
  echo "PASS noise referred through both gains"
else
  echo "FAIL once_uv $&once_uv, expected $&expected"
end
if abs(noise_gain/4-1) < 0.001
  echo "PASS noise gain one more than the inverting gain"
else
  echo "FAIL noise_gain $&noise_gain, expected 4"
end
if abs(cmp_gain/20-1) < 0.001
  echo "PASS latch gain"
else
  echo "FAIL cmp_gain $&cmp_gain, expected 20"
end
.endc
.end
