adc_driver distortion of a 100 kHz tone at gain -1, beside a linear network on the same sources

* KLU gives the same figures as the default solver here, in less time
.options num_threads=1 klu
.include @HEADER@
.include @NETLIST@
.include @KIT@
.include @ROOT@/ip/amp.spice
.include @ROOT@/ip/adc_driver.spice

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 0.9
ibias 0 ibias 10u

* tone around 0.6 V through 50 Ohm, @PEAK@ V peak on each side
vsp sp 0 sin(0.6 @PEAK@ 100k)
vsn sn 0 sin(0.6 -@PEAK@ 100k)
rsp sp vinp 50
rsn sn vinn 50

* driver at mid-code, comparator idle
vcode d5 0 {vdd}
XDUT vinp vinn voutp voutn vcm ibias d5 0 0 0 0 0 0 0 0 0 0 cmp vdd 0 adc_driver
cl1 voutp 0 2p
cl2 voutn 0 2p

* floor network
* The same gain -1 loop around an ideal single-pole amplifier (10 kOhm gain, 20 MHz), with
* linear resistors and capacitors of the driver's values. It shares the sources and every time
* step with the driver, so its THD is what the transient itself adds.
rfinp sp fsn 50
rfinn sn fsp 50
rfin1 fsn fsn1 5k
rfin2 fsp fsp1 5k
rff1 fop fsn1 5k
rff2 fon fsp1 5k
cff1 fop fsn1 1.6p
cff2 fon fsp1 1.6p
gfloor 0 fx fsp1 fsn1 1m
rfloor fx 0 10meg
cfloor fx 0 7.96p
vfcm fcm 0 0.9
efp fop fcm fx 0 0.5
efn fon fcm fx 0 -0.5
cfl1 fop 0 2p
cfl2 fon 0 2p

.control
save v(voutp) v(voutn) v(fop) v(fon)
set wr_singlescale
set wr_vecnames
tran @STEP@ @STOP@ @START@ @STEP@
linearize v(voutp) v(voutn) v(fop) v(fon)
let output = v(voutp)-v(voutn)
let floor = v(fop)-v(fon)
wrdata @DIR@/thd_record.dat output floor
.endc
.end
