adc_driver acquisition: a 2 pF sampling capacitor reset to 0 V switched onto each output, at +1 V and -1 V differential

* KLU takes a quarter off the run time of this transient, with the same figures
.options num_threads=1 klu
.include $ROOT/ip/amp.spice
.include $ROOT/ip/adc_driver.spice

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 0.9
ibias 0 ibias 10u

* sources through 50 Ohm, 1 ns edges
* They swing 1.01 times the output to make up for the 50 Ohm in series with Rin. The output sits at
* +1 V differential for the first acquisition and steps to -1 V at 700 ns, while the switches are open.
vsp sp 0 pwl(0 0.095 700n 0.095 701n 1.105)
vsn sn 0 pwl(0 1.105 700n 1.105 701n 0.095)
rsp sp vinp 50
rsn sn vinn 50

* driver at mid-code, comparator idle
vcode d5 0 {vdd}
XDUT vinp vinn voutp voutn vcm ibias d5 0 0 0 0 0 0 0 0 0 0 cmp vdd 0 adc_driver

* SAR clocks, 0.2 ns edges
* Acquisition from 100 to 600 ns and from 1300 to 1800 ns. The reset overlaps neither, with 10 ns gaps.
vacq acq 0 pulse(0 {vdd} 100n 0.2n 0.2n 500n 1200n)
vreset reset 0 pulse({vdd} 0 90n 0.2n 0.2n 520n 1200n)

* gate drives
XIACQ acq 0 0 vdd vdd acq_b sky130_fd_sc_hd__inv_2
XIACQB acq_b 0 0 vdd vdd acq_n sky130_fd_sc_hd__inv_2
XBRST reset 0 0 vdd vdd reset_n sky130_fd_sc_hd__buf_2

* sampling switches and capacitors
* The transmission gates are the SAR's own input switches. The reset switch empties 2 pF within a few ns.
XTNP voutp acq_n sampp 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XTPP voutp acq_b sampp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRP sampp reset_n 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
csp sampp 0 2p
XTNN voutn acq_n sampn 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XTPN voutn acq_b sampn vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRN sampn reset_n 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
csn sampn 0 2p

.control
save v(voutp) v(voutn) v(acq_n)
tran 0.1n 1850n 0 0.2n
let acq_diff = v(voutp)-v(voutn)
let acq_common = (v(voutp)+v(voutn))/2
let acq_gate = v(acq_n)
.include $ROOT/benches/measure/acquisition.inc
.endc
.end
