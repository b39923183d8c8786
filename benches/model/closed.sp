adc_driver model: closed-loop transfer, trim steps and slewing of the amplifier

.options num_threads=1
.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/amp.spice

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 0.9
ibias 0 ibias 10u

* differential source around 0.6 V through 50 Ohm
* The dc sweep moves vdif. vstep adds the transient's 2 V step at 20 ns and is 0 V at dc, to
* keep its waveform out of the gmin stepping of the sweep.
vcms cms 0 0.6
vdif dif 0 dc 0
vstep step dif dc 0 pwl(0 0 20n 0 21n 2)
esp sp cms step 0 0.5
esn sn cms step 0 -0.5
rsp sp vinp 50
rsn sn vinn 50

* driver with the kit feedback network, code lines set by alter
vd5 d5 0 {vdd}
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
XFB vinp vinn inp inn voutp voutn 0 feedback
XBIAS ibias ibt1 ibl1 ib2 ibda ibot ibdac ibcmp vcasn vs2ref vdd 0 bias_gen
XAMP inp inn voutp voutn vcm ibt1 ibl1 ib2 ibda ibot ibdac vcasn vs2ref d5 d4 d3 d2 d1 d0 0
+ vcmfb1 vcmfb1 g2 g2 vcmfb3 vcmfb3 vdd 0 amp
XCMP voutp voutn vcm ibcmp 0 0 0 0 cmp vdd 0 comparator
cl1 voutp 0 2p
cl2 voutn 0 2p

.control
set wr_singlescale
set wr_vecnames

* offset at the ends of the code range, inputs at the source common mode
op
let offset32 = (v(voutp)-v(voutn))/2
let supply = v(vdd)
set high = $&supply
alter vd5 dc=0
op
let offset0 = (v(voutp)-v(voutn))/2
alter vd5 dc=$high
alter vd4 dc=$high
alter vd3 dc=$high
alter vd2 dc=$high
alter vd1 dc=$high
alter vd0 dc=$high
op
let offset63 = (v(voutp)-v(voutn))/2
let offset0 = op2.offset0
let offset32 = op1.offset32
echo "offset0 = $&offset0"
echo "offset32 = $&offset32"
echo "offset63 = $&offset63"

* dc transfer at mid-code, with tolerances far below stage 1's output of tens of microvolts
* Each point of this circuit needs gmin stepping, about a second, so the sweep is coarse. It
* reaches 20 % past a 2 Vpp output. A seventh-order curve of stage 3 follows these points to
* 5e-5 of the largest current at ss_cold and 4e-4 at ss_hot, whose swing limit is nearest.
* A wider sweep would take in the sharp bend at the limit, which no such curve follows.
alter vd4 dc=0
alter vd3 dc=0
alter vd2 dc=0
alter vd1 dc=0
alter vd0 dc=0
option reltol=1e-5 vntol=1e-9
dc vdif -1.2 1.2 0.2
let output = v(voutp)-v(voutn)
let stage_b = v(xamp.b1)-v(xamp.b2)
let summing = v(inp)-v(inn)
wrdata @DIR@/transfer.dat output stage_b summing

* output limits, two points near each end of the input range
dc vdif -2 -1.8 0.2
let output = v(voutp)-v(voutn)
wrdata @DIR@/limit_low.dat output
dc vdif 1.8 2 0.2
let output = v(voutp)-v(voutn)
wrdata @DIR@/limit_high.dat output

* slewing on a 2 V output step
option reltol=1e-4 vntol=1e-6
alter vdif dc=-1
tran 0.05n 120n
let output = v(voutp)-v(voutn)
wrdata @DIR@/step.dat output
.endc
.end
