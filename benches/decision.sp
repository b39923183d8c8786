adc_driver trim decision noise at the latch input, referred to the amplifier input

.options num_threads=1
.include $ROOT/ip/amp.spice
.include $ROOT/ip/adc_driver.spice

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 0.9
ibias 0 ibias 10u

* sources, 0.6 V through 50 Ohm, driven differentially for the gain
vsp sp 0 dc 0.6 ac 0.5
vsn sn 0 dc 0.6 ac 0.5 180
rsp sp vinp 50
rsn sn vinn 50

* trial code at mid-code with the search cell on as in a trim, comparator in its sample phase
vcode d5 0 {vdd}
vsearch search 0 {vdd}
ven cmp_en 0 {vdd}
vsample sample 0 {vdd}
XDUT vinp vinn voutp voutn vcm ibias d5 0 0 0 0 0 search cmp_en 0 sample 0 cmp vdd 0 adc_driver
cl1 voutp 0 2p
cl2 voutn 0 2p

* released clamps
* Once their clamps open, the far sides of the coupling capacitors keep the charge that left them
* at vcm. Each 1 GOhm noiseless resistor to vcm stands for that charge. It sets the same dc level
* for the operating point, and with the 0.4 pF it sees its corner is near 400 Hz, far below the
* band, so in the band these nodes float as they do while sampling.
rhold2p xdut.xcmp.g2p vcm 1g noisy=0
rhold2n xdut.xcmp.g2n vcm 1g noisy=0
rholdlp xdut.xcmp.lp vcm 1g noisy=0
rholdln xdut.xcmp.ln vcm 1g noisy=0

.control
* sample phase and held levels, checked at the operating point
op
let valid = 0
let valid = (v(xdut.xcmp.inpon) gt 0.9*v(vdd)) and (v(xdut.xcmp.vcmon) lt 0.1*v(vdd))
let valid = valid and (v(xdut.xcmp.azon) lt 0.1*v(vdd)) and (v(xdut.xcmp.clampon) lt 0.1*v(vdd))
let valid = valid and (abs(v(xdut.xcmp.g2p)-0.9) lt 5m) and (abs(v(xdut.xcmp.g2n)-0.9) lt 5m)
let valid = valid and (abs(v(xdut.xcmp.lp)-0.9) lt 5m) and (abs(v(xdut.xcmp.ln)-0.9) lt 5m)
if valid eq 0
  echo "Error: the comparator is not in its sample phase, or a released node is not held at vcm"
  quit 1
end

* gain from the sources to the driver output and to the latch input, in the passband
ac lin 1 10k 10k
let latch_ac = v(xdut.xcmp.lp)-v(xdut.xcmp.ln)
let out_ac = v(voutp)-v(voutn)
let source_ac = v(sp)-v(sn)

* noise band
* The comparator takes the driver's output only from sample on, so the driver's noise reaches the
* latch with no auto-zero. Noise slower than a whole trim (30 us) moves all six decisions alike
* and acts as offset, so the band starts at 10 kHz. The comparator passes almost nothing above
* 100 MHz, and 1 GHz closes the band.
noise v(xdut.xcmp.lp, xdut.xcmp.ln) vsp dec 20 10k 1g 1
write decision.raw
let latch_total = onoise_total
let latch_ac = ac1.latch_ac
let out_ac = ac1.out_ac
let source_ac = ac1.source_ac
.include $ROOT/benches/measure/decision_noise.inc

* the comparator's own noise
* The stage-2 clamps release at sample and the latch fires at strobe one cycle later, and the
* comparator's own noise, through a pole of 160 to 245 ns, is sampled afresh at each. The two
* samples are uncorrelated, so its share counts a second time in power, which one .noise run in
* the sample phase cannot see. benches/decision_share.py adds it from the
* per-device shares in decision.raw.
echo "note: decision noise is an estimate from .noise in the sample phase, not from a transient"
.endc
.end
