adc_driver common-mode loop gains, Tian probe in each loop, 2 pF and 0.3 pF loads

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

* driver at mid-code, comparator idle, each common-mode loop open at a probe
XFB vinp vinn inp inn voutp voutn 0 feedback
XBIAS ibias ibt1 ibl1 ib2 ibda ibot ibdac ibcmp vcasn vs2ref vdd 0 bias_gen
XAMP inp inn voutp voutn vcm ibt1 ibl1 ib2 ibda ibot ibdac vcasn vs2ref vdd 0 0 0 0 0 0
+ y1 x1 y2 x2 y3 x3 vdd 0 amp
XCMP voutp voutn vcm ibcmp 0 0 0 0 cmp vdd 0 comparator
cl1 voutp 0 {cload}
cl2 voutn 0 {cload}

* probes: stage 1 (vcmfb1), stage 2 (load gates), output (sink gates)
vp1 x1 y1 dc 0 ac 0
ip1 0 y1 dc 0 ac 0
vp2 x2 y2 dc 0 ac 0
ip2 0 y2 dc 0 ac 0
vp3 x3 y3 dc 0 ac 0
ip3 0 y3 dc 0 ac 0

.control
op

foreach capacitance $&cload $&cload_idle
  alter cl1 c=$capacitance
  alter cl2 c=$capacitance

  foreach probe 1 2 3
.include $ROOT/benches/measure/cm_probe.inc
.include $ROOT/benches/measure/loop_margin.inc
    destroy $curplot
  end
end
.endc
.end
