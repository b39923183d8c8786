settling measurement against first-order responses of 20 ns to rising and falling 1 V steps

.options num_threads=1
* differential steps at 200 ns with 1 ns ramps, through 20 ns time constants
vrise rin 0 pwl(0 -0.5 200n -0.5 201n 0.5)
rrise rin rise 1k
crise rise 0 20p
vfall fin 0 pwl(0 0.5 200n 0.5 201n -0.5)
rfall fin fall 1k
cfall fall 0 20p

* common-mode kick of 50 mV at 600 ns through 10 ns
vkick kin 0 pwl(0 0.9 600n 0.9 601n 0.95)
rkick kin cm 1k
ckick cm 0 10p

.control
tran 0.1n 1000n 0 0.2n
let vcmo = v(cm)

* 1 ns ramp then 20 ns: 0.1% after 1 ns + 20 ns ln(1000 x 0.9754) = 138.66 ns
foreach node rise fall
  let vout = v($node)
.include ../../benches/measure/settling.inc
  if abs(t_ns-138.66) < 0.5
    echo "PASS $node step"
  else
    echo "FAIL $node step: t_ns $&t_ns, expected 138.66"
  end
end

* 1 ns ramp then 10 ns: 1 mV after 1 ns + 10 ns ln(50 x 0.9516) = 39.62 ns
if abs(cm_t_ns-39.62) < 0.5
  echo "PASS common-mode kick"
else
  echo "FAIL common-mode kick: cm_t_ns $&cm_t_ns, expected 39.62"
end
.endc
.end
