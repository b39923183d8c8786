adc_driver power-up on a 50 us supply ramp, inputs at the source common mode

* KLU takes a quarter off the run time of this transient, with the same figures
.options num_threads=1 klu
.include $ROOT/ip/amp.spice
.include $ROOT/ip/adc_driver.spice

* supply and vcm ramp together, then hold
vdd vdd 0 pwl(0 0 50u {vdd})
vcm vcm 0 pwl(0 0 50u 0.9)
ibias 0 ibias 10u

* sources at 0.6 V through 50 Ohm
vsp sp 0 0.6
vsn sn 0 0.6
rsp sp vinp 50
rsn sn vinn 50

* driver at mid-code, comparator idle
XDUT vinp vinn voutp voutn vcm ibias vdd 0 0 0 0 0 0 0 0 0 0 cmp vdd 0 adc_driver
cl1 voutp 0 2p
cl2 voutn 0 2p

.control
save v(vdd) v(vcm) v(voutp) v(voutn)
tran 10n 100u 0 20n
let pu_outp = v(voutp)
let pu_outn = v(voutn)
let pu_ref = v(vcm)
let pu_supply = v(vdd)
.include $ROOT/benches/measure/powerup.inc
.endc
.end
