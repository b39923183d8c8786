adc_driver differential loop gain, Tian probe, 2 pF and 0.3 pF loads

.options num_threads=1
.include $ROOT/ip/amp.spice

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

* sources, 0.6 V through 50 Ohm
vsp sp 0 0.6
vsn sn 0 0.6
rsp sp vinp 50
rsn sn vinn 50

* driver at mid-code, comparator idle
XFB vinp vinn fbp fbn voutp voutn 0 feedback
XBIAS ibias ibt1 ibl1 ib2 ibda ibot ibdac ibcmp vcasn vs2ref vdd 0 bias_gen
XAMP inp inn voutp voutn vcm ibt1 ibl1 ib2 ibda ibot ibdac vcasn vs2ref vdd 0 0 0 0 0 0
+ vcmfb1 vcmfb1 g2 g2 vcmfb3 vcmfb3 vdd 0 amp
XCMP voutp voutn vcm ibcmp 0 0 0 0 cmp vdd 0 comparator
cl1 voutp 0 {cload}
cl2 voutn 0 {cload}

* probe between the feedback network and the amplifier inputs, driven in differential mode
vpp inp fbp dc 0 ac 1
vpn inn fbn dc 0 ac 1 180
iip fbn fbp dc 0 ac 0

.control
op

* cload, then cload_idle with the sampling capacitors switched off
foreach capacitance $&cload $&cload_idle
  alter cl1 c=$capacitance
  alter cl2 c=$capacitance
.include $ROOT/benches/measure/diff_probe.inc
.include $ROOT/benches/measure/loop_margin.inc
  destroy $curplot
end
.endc
.end
