adc_driver output common-mode error at rest and at both ends of the swing, for mismatch samples

.options num_threads=1
.include $ROOT/ip/amp.spice
.include $ROOT/ip/adc_driver.spice

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 0.9
ibias 0 ibias 10u

* sources around 0.6 V through 50 Ohm
vsp sp 0 0.6
esn sn mirror sp 0 -1
vmirror mirror 0 1.2
rsp sp vinp 50
rsn sn vinn 50

* driver at mid-code, comparator idle
vcode d5 0 {vdd}
XDUT vinp vinn voutp voutn vcm ibias d5 0 0 0 0 0 0 0 0 0 0 cmp vdd 0 adc_driver
cl1 voutp 0 2p
cl2 voutn 0 2p

.control
* differential output +1, 0 and -1 V, with the sources at 1.01 times the output as in cmerror
dc vsp 0.095 1.105 0.505
let outp = v(voutp)
let outn = v(voutn)
let ref = v(vcm)
.include $ROOT/benches/measure/cm_error.inc
let points = length(ref)
echo "points = $&points"
.endc
.end
