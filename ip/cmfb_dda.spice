* output common-mode loop: differential-difference amplifier on voutp, voutn and vcm
.subckt cmfb_dda voutp voutn vcm vcmfb3 ibda vdd vss

* junctions: ad = as = 0.29 W, pd = ps = W + 0.58 nf
* tail bias diode, 6 uA from the leg
* Each tail is two copies of the diode, since the kit's narrow devices do not scale with width.
XMBD ibda ibda vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58

* pair on voutp against vcm, 12 uA a side
* Split tails with 25 kOhm between the sources keep the sum linear down to 0.6 V on a gate.
XMA1 x voutp sa1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XMA2 y vcm sa2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XRA sa1 sa2 vss sky130_fd_pr__res_high_po w=0.5 l=37
XMTA1A sa1 ibda vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XMTA1B sa1 ibda vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XMTA2A sa2 ibda vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XMTA2B sa2 ibda vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58

* pair on voutn against vcm
XMB1 x voutn sb1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XMB2 y vcm sb2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XRB sb1 sb2 vss sky130_fd_pr__res_high_po w=0.5 l=37
XMTB1A sb1 ibda vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XMTB1B sb1 ibda vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XMTB2A sb2 ibda vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XMTB2B sb2 ibda vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58

* PMOS diode loads, 24 uA each
XMPX x x vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16
XMPY y y vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16

* sensed current into the sink diode, 24 uA
XMPO vcmfb3 x vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16

* sink diode: a stage-3 sink takes 155 uA, six times this and a little for its higher drain
XMNO vcmfb3 vcmfb3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=18.32 ps=18.32

* estimated wire loads
CW1 vcmfb3 vss 30f
CW2 x vss 10f
.ends cmfb_dda
