adc_driver model: stage responses with the compensation lifted, and the whole amplifier open loop

.options num_threads=1
.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/amp.spice
.include @DIR@/amp_open.spice

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 0.9
ibias 0 ibias 10u
ibiasu 0 ibiasu 10u

* whole amplifier, loop opened for ac as in the open-loop testbench, mid-code
vsp sp 0 0.6
vsn sn 0 0.6
rsp sp vinp 50
rsn sn vinn 50
XFB vinp vinn fbp fbn voutp voutn 0 feedback
XBIAS ibias ibt1 ibl1 ib2 ibda ibot ibdac ibcmp vcasn vs2ref vdd 0 bias_gen
XAMP inp inn voutp voutn vcm ibt1 ibl1 ib2 ibda ibot ibdac vcasn vs2ref vdd 0 0 0 0 0 0
+ vcmfb1 vcmfb1 g2 g2 vcmfb3 vcmfb3 vdd 0 amp
XCMP voutp voutn vcm ibcmp 0 0 0 0 cmp vdd 0 comparator
cl1 voutp 0 2p
cl2 voutn 0 2p
lbp fbp inp 1g
lbn fbn inn 1g
cbp drvp inp 1
cbn drvn inn 1
vdp drvp 0 dc 0 ac 0.5
vdn drvn 0 dc 0 ac -0.5

* compensation lifted
* The feedback network reaches the outputs through inductors, so it sets the same
* dc point and leaves each output with only the amplifier's own load.
vusp usp 0 0.6
vusn usn 0 0.6
rusp usp uvinp 50
rusn usn uvinn 50
XFBU uvinp uvinn ufbp ufbn ufop ufon 0 feedback
XBIASU ibiasu uibt1 uibl1 uib2 uibda uibot uibdac uibcmp uvcasn uvs2ref vdd 0 bias_gen
XOPEN uinp uinn uoutp uoutn vcm uibt1 uibl1 uib2 uibda uibot uibdac uvcasn uvs2ref vdd 0 0 0 0 0 0
+ uvcmfb1 uvcmfb1 ug2 ug2 uvcmfb3 uvcmfb3 vdd 0 ua1 ua2 ub1 ub2 amp_open
XCMPU uoutp uoutn vcm uibcmp 0 0 0 0 ucmp vdd 0 comparator
lup uoutp ufop 1g
lun uoutn ufon 1g
lubp ufbp uinp 1g
lubn ufbn uinn 1g
cubp udrvp uinp 1
cubn udrvn uinn 1
vudp udrvp 0 dc 0 ac 0.5
vudn udrvn 0 dc 0 ac -0.5

* differential test currents into each stage output, one at a time
iia ua2 ua1 dc 0 ac 0
iib ub2 ub1 dc 0 ac 0
iio uoutn uoutp dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
let out_cm = (v(voutp)+v(voutn))/2
echo "out_cm = $&out_cm"

* input drive
ac dec 20 1k 1g
let whole = (v(voutp)-v(voutn))/(v(inp)-v(inn))
let input_a = (v(ua1)-v(ua2))/(v(uinp)-v(uinn))
let input_b = (v(ub1)-v(ub2))/(v(uinp)-v(uinn))
let input_o = (v(uoutp)-v(uoutn))/(v(uinp)-v(uinn))
wrdata @DIR@/drive.dat real(whole) imag(whole) real(input_a) imag(input_a) real(input_b) imag(input_b) real(input_o) imag(input_o)

* impedance matrix of the three stage outputs, a test current into each in turn
alter vdp acmag=0
alter vdn acmag=0
alter vudp acmag=0
alter vudn acmag=0
alter iia acmag=1
ac dec 20 1k 1g
let aa = v(ua1)-v(ua2)
let ba = v(ub1)-v(ub2)
let oa = v(uoutp)-v(uoutn)
alter iia acmag=0
alter iib acmag=1
ac dec 20 1k 1g
let ab = v(ua1)-v(ua2)
let bb = v(ub1)-v(ub2)
let ob = v(uoutp)-v(uoutn)
alter iib acmag=0
alter iio acmag=1
ac dec 20 1k 1g
let ao = v(ua1)-v(ua2)
let bo = v(ub1)-v(ub2)
let oo = v(uoutp)-v(uoutn)
let aa = ac2.aa
let ba = ac2.ba
let oa = ac2.oa
let ab = ac3.ab
let bb = ac3.bb
let ob = ac3.ob
wrdata @DIR@/nodes.dat real(aa) imag(aa) real(ba) imag(ba) real(oa) imag(oa) real(ab) imag(ab) real(bb) imag(bb) real(ob) imag(ob) real(ao) imag(ao) real(bo) imag(bo) real(oo) imag(oo)

* input noise of the whole amplifier, referred through its own open-loop gain
alter iio acmag=0
alter vdp acmag=1
noise v(voutp,voutn) vdp dec 10 1k 100meg
setplot previous
wrdata @DIR@/noise.dat inoise_spectrum
.endc
.end
