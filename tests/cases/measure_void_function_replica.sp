whole-circuit figures with no replica feedback resistor, which must fail

.options num_threads=1
.param eneg=0.2m ezero=0.5m epos=0.3m

* supply of 1.8 V into 1.8 kOhm, so 1.8 mW
vdd vdd 0 1.8
rload vdd 0 1.8k

* output: +1.2 mV before the trim, -0.3 mV after it, then the staircase with its errors
vop voutp 0 pwl(0 0.9012 14.5u 0.9012 15u 0.8997 50.5u 0.8997 51u {0.9+0.4942529+eneg}
+ 53.5u {0.9+0.4942529+eneg} 54u {0.9-ezero} 56.5u {0.9-ezero} 57u {0.9-0.4942529+epos} 59u {0.9-0.4942529+epos})
von voutn 0 0.9

* inputs: -0.5, 0 and +0.5 V differential from 50 us
vsp sp 0 pwl(0 0.6 50u 0.6 50.002u 0.35 53u 0.35 53.002u 0.6 56u 0.6 56.002u 0.85)
vsn sn 0 pwl(0 0.6 50u 0.6 50.002u 0.85 53u 0.85 53.002u 0.6 56u 0.6 56.002u 0.35)

* code 100110, so 38
vc5 code5 0 1.8
vc4 code4 0 0
vc3 code3 0 0
vc2 code2 0 1.8
vc1 code1 0 1.8
vc0 code0 0 0

.control
tran 100n 59u
.include ../../benches/measure/function.inc
.endc
.end
