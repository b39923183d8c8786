adc_driver settling of a 1 V differential output step, and a common-mode kick

* KLU takes a quarter off the run time of this transient, with the same figures
.options num_threads=1 klu
.include $ROOT/ip/amp.spice
.include $ROOT/ip/adc_driver.spice

* operating conditions, moved by signoff sim --at
* cload is the load with the sampling capacitors on, cload_idle the load with them off.
.param ibias_a=10u
.param cload=2p
.param cload_idle=0.3p
.csparam cload={cload}
.csparam cload_idle={cload_idle}

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 0.9
ibias 0 ibias {ibias_a}

* sources through 50 Ohm, 1 ns edges
* The differential input steps from +0.5 V to -0.5 V at 200 ns, so the output steps from -0.5 V to +0.5 V.
* A 100 mV common-mode step follows at 600 ns.
vsp sp 0 pwl(0 0.85 200n 0.85 201n 0.35 600n 0.35 601n 0.45)
vsn sn 0 pwl(0 0.35 200n 0.35 201n 0.85 600n 0.85 601n 0.95)
rsp sp vinp 50
rsn sn vinn 50

* driver at mid-code, comparator idle
vcode d5 0 {vdd}
XDUT vinp vinn voutp voutn vcm ibias d5 0 0 0 0 0 0 0 0 0 0 cmp vdd 0 adc_driver
cl1 voutp 0 {cload}
cl2 voutn 0 {cload}

.control
save v(voutp) v(voutn)
set wr_singlescale
set wr_vecnames
* The table is named by the load in pF (settle_2p.dat), as the datasheet's plot reads it.
foreach capacitance $&cload $&cload_idle
  alter cl1 c=$capacitance
  alter cl2 c=$capacitance
  tran 0.1n 1000n 0 0.2n
  let vout = v(voutp)-v(voutn)
  let vcmo = (v(voutp)+v(voutn))/2
.include $ROOT/benches/measure/settling.inc
  let band_high = vfinal+band+0*vout
  let band_low = vfinal-band+0*vout
  let picofarads = $capacitance*1e12
  wrdata settle_{$&picofarads}p.dat vout band_high band_low
  destroy $curplot
end
.endc
.end
