adc_driver integrated output noise into the 2 pF sampling capacitors, 10 Hz to 1 GHz

.options num_threads=1
.include $ROOT/ip/amp.spice
.include $ROOT/ip/adc_driver.spice

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 0.9
ibias 0 ibias 10u

* sources, 0.6 V through 50 Ohm
vsp sp 0 0.6 ac 1
vsn sn 0 0.6
rsp sp vinp 50
rsn sn vinn 50

* closed-loop driver at mid-code, comparator idle
vcode d5 0 {vdd}
XDUT vinp vinn voutp voutn vcm ibias d5 0 0 0 0 0 0 0 0 0 0 cmp vdd 0 adc_driver
cl1 voutp 0 2p
cl2 voutn 0 2p

.control
noise v(voutp,voutn) vsp dec 20 10 1g
.include $ROOT/benches/measure/output_noise.inc
.endc
.end
