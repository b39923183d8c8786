adc_driver output common-mode error over a -1 V to +1 V differential output and vcm from 0.85 to 0.95 V

.options num_threads=1
.include $ROOT/ip/amp.spice
.include $ROOT/ip/adc_driver.spice

* reference range, moved by signoff sim --at
.param vcm_low=0.85
.param vcm_high=0.95
.csparam vcm_low={vcm_low}
.csparam vcm_high={vcm_high}

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 0.9
ibias 0 ibias 10u

* sources around 0.6 V through 50 Ohm
* vsn mirrors vsp about 0.6 V, so that one dc sweep sets both sides.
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
* The sources swing 1.01 times the output, which makes up for the 50 Ohm in series with Rin,
* so the output steps from +1 V to -1 V in 0.25 V.
* Every operating point of the whole driver needs gmin stepping, about a second each, which is why
* the sweep is kept to nine points.
let vcm_step = (vcm_high-vcm_low)/2
dc vsp 0.095 1.105 0.12625 vcm $&vcm_low $&vcm_high $&vcm_step
let outp = v(voutp)
let outn = v(voutn)
let ref = v(vcm)
.include $ROOT/benches/measure/cm_error.inc
let points = length(ref)
echo "points = $&points"
.endc
.end
