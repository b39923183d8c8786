adc_driver open-loop gain and unity-gain bandwidth, feedback network as load

.options num_threads=1
.include $ROOT/ip/amp.spice

* operating conditions, moved by signoff sim --at
.param ibias_a=10u
.param vin_cm=0.6
.param vcm_v=0.9

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 {vcm_v}
ibias 0 ibias {ibias_a}

* sources, 0.6 V through 50 Ohm
vsp sp 0 {vin_cm}
vsn sn 0 {vin_cm}
rsp sp vinp 50
rsn sn vinn 50

* driver at mid-code, comparator idle
XFB vinp vinn fbp fbn voutp voutn 0 feedback
XBIAS ibias ibt1 ibl1 ib2 ibda ibot ibdac ibcmp vcasn vs2ref vdd 0 bias_gen
XAMP inp inn voutp voutn vcm ibt1 ibl1 ib2 ibda ibot ibdac vcasn vs2ref vdd 0 0 0 0 0 0
+ vcmfb1 vcmfb1 g2 g2 vcmfb3 vcmfb3 vdd 0 amp
XCMP voutp voutn vcm ibcmp 0 0 0 0 cmp vdd 0 comparator
cl1 voutp 0 2p
cl2 voutn 0 2p

* loop opened for ac only
* The inductors close the loop at dc and the capacitors drive the inputs at ac, so the
* feedback network stays on the outputs as their load.
lbp fbp inp 1g
lbn fbn inn 1g
cbp drvp inp 1
cbn drvn inn 1
vdp drvp 0 dc 0 ac 0.5
vdn drvn 0 dc 0 ac -0.5

.control
op
ac dec 20 1 1g
let gain = db((v(voutp)-v(voutn))/(v(inp)-v(inn)))
.include $ROOT/benches/measure/open_loop.inc

* gain and phase for the datasheet, written only after the measure has passed
let phase = 180/pi*cph((v(voutp)-v(voutn))/(v(inp)-v(inn)))
set wr_singlescale
set wr_vecnames
wrdata openloop.dat gain phase
.endc
.end
