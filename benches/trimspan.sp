adc_driver trim span: offset referred to the input at the ends and the middle of the code range

.options num_threads=1
.include $ROOT/ip/amp.spice
.include $ROOT/ip/adc_driver.spice

* operating conditions, moved by signoff sim --at
.param ibias_a=10u
.param vcm_v=0.9

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 {vcm_v}
ibias 0 ibias {ibias_a}

* inputs held at 0.6 V through their 50 Ohm sources
vsp sp 0 0.6
vsn sn 0 0.6
rsp sp vinp 50
rsn sn vinn 50

* code lines, set by alter
vd5 d5 0 0
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
XDUT vinp vinn voutp voutn vcm ibias d5 d4 d3 d2 d1 d0 0 0 0 0 0 cmp vdd 0 adc_driver
cl1 voutp 0 2p
cl2 voutn 0 2p

.control
* code 0
op
let offset0 = (v(voutp)-v(voutn))/2
let supply = v(vdd)
set high = $&supply

* code 31
alter vd4 dc=$high
alter vd3 dc=$high
alter vd2 dc=$high
alter vd1 dc=$high
alter vd0 dc=$high
op
let offset31 = (v(voutp)-v(voutn))/2

* code 63
alter vd5 dc=$high
op
let offset63 = (v(voutp)-v(voutn))/2

* code 32
alter vd4 dc=0
alter vd3 dc=0
alter vd2 dc=0
alter vd1 dc=0
alter vd0 dc=0
op
let offset32 = (v(voutp)-v(voutn))/2

let offset0 = op1.offset0
let offset31 = op2.offset31
let offset63 = op3.offset63
let offset32 = op4.offset32
.include $ROOT/benches/measure/trim_span.inc
print op1.offset0 op2.offset31 op3.offset63 op4.offset32
.endc
.end
