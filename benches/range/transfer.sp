adc_driver closed-loop dc transfer over the differential input, at a source common mode and vcm

.options num_threads=1
.include $ROOT/ip/amp.spice
.include $ROOT/ip/adc_driver.spice

* operating conditions, moved by signoff sim --at
* swing is the differential output at each end of the sweep.
.param ibias_a=10u
.param vcm_v=0.9
.param vin_cm=0.6
.param swing=1
.csparam vin_cm={vin_cm}
.csparam swing={swing}

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 {vcm_v}
ibias 0 ibias {ibias_a}

* sources about vin_cm through 50 Ohm, vsn mirrored so that one dc sweep sets both sides
vsp sp 0 {vin_cm}
esn sn mirror sp 0 -1
vmirror mirror 0 {2*vin_cm}
rsp sp vinp 50
rsn sn vinn 50

* replica of one feedback unit at the working voltage, for the ideal gain at the corner
vreplica replica 0 0.15
XRREPLICA replica 0 0 sky130_fd_pr__res_high_po w=2.85 l=42.63

* driver at mid-code, comparator idle
vcode d5 0 {vdd}
XDUT vinp vinn voutp voutn vcm ibias d5 0 0 0 0 0 0 0 0 0 0 cmp vdd 0 adc_driver
cl1 voutp 0 2p
cl2 voutn 0 2p

.control
* Nine points. Each source moves 1.01 times half the swing, which makes up for the 50 Ohm in
* series with the 5 kOhm Rin.
let reach = 1.01*swing/2
let low = vin_cm-reach
let high = vin_cm+reach
let step = reach/4
dc vsp $&low $&high $&step
let vin = v(sp)-v(sn)
let vout = v(voutp)-v(voutn)
let resistor = abs(v(replica)[0]/i(vreplica)[0])
.include $ROOT/benches/measure/transfer.inc
let points = length(vin)
echo "points = $&points"
.endc
.end
