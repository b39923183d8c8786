* output common-mode loop: folded-cascode differential-difference amplifier on voutp, voutn and vcm
.subckt cmfb_dda voutp voutn vcm vcmfb3 ibda vdd vss

* junctions: ad = as = 0.29 W, pd = ps = W + 0.58 nf
* tail bias diode, 10 uA from the leg
XMBD ibda ibda vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=4.64 as=4.64 pd=20.64 ps=20.64

* pair on voutp against vcm, 5 uA a side
* Native devices, because their sources stay between 0.3 and 1.25 V for gates from 0.4 to 1.4 V.
* An lvt pair would need its sources below vss at the bottom, and a PMOS pair above vdd at the top.
* The 160 kOhm between the split tails keeps the pair linear over 0.55 V each way.
XMA1 x voutp sa1 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=2 ad=2.9 as=2.9 pd=11.16 ps=11.16
XMA2 y vcm sa2 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=2 ad=2.9 as=2.9 pd=11.16 ps=11.16
XRA sa1 sa2 vss sky130_fd_pr__res_high_po w=0.35 l=160
XMTA1 sa1 ibda vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=10.32 ps=10.32
XMTA2 sa2 ibda vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=10.32 ps=10.32

* pair on voutn against vcm
XMB1 x voutn sb1 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=2 ad=2.9 as=2.9 pd=11.16 ps=11.16
XMB2 y vcm sb2 vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 nf=2 ad=2.9 as=2.9 pd=11.16 ps=11.16
XRB sb1 sb2 vss sky130_fd_pr__res_high_po w=0.35 l=160
XMTB1 sb1 ibda vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=10.32 ps=10.32
XMTB2 sb2 ibda vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=10.32 ps=10.32

* PMOS bias diode, 10 uA
XMNP vbp ibda vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=4.64 as=4.64 pd=20.64 ps=20.64
XMPB vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=18.32 ps=18.32

* folding sources, 25 uA: 10 uA for the pairs and 15 uA for the cascodes
* Each source must carry more than the 20 uA that both pairs can steer into it, or its node falls to
* vss under a large common-mode error and the loop stops pulling back.
XMPX x vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=10 ad=11.6 as=11.6 pd=45.8 ps=45.8
XMPY y vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=10 ad=11.6 as=11.6 pd=45.8 ps=45.8

* cascode gate: a cascode copy at its current density, 10 uA below a 25 kOhm drop
* The folding nodes then sit near vdd - 0.25 V at every corner, which saturates the sources and
* leaves the native pair its drain voltage with a gate at 1.4 V.
XMNC cascode ibda vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=4.64 as=4.64 pd=20.64 ps=20.64
XRC vdd drop vss sky130_fd_pr__res_high_po w=0.35 l=25
XMPC cascode cascode drop vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16

* cascodes, 15 uA
XMKX xo cascode x vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=3 ad=3.48 as=3.48 pd=13.74 ps=13.74
XMKY vcmfb3 cascode y vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=3 ad=3.48 as=3.48 pd=13.74 ps=13.74

* mirror: the output sits near the sink gates, at about their current density
XMNX xo xo vss vss sky130_fd_pr__nfet_01v8 w=18 l=2 nf=9 ad=5.22 as=5.22 pd=23.22 ps=23.22
XMNY vcmfb3 xo vss vss sky130_fd_pr__nfet_01v8 w=18 l=2 nf=9 ad=5.22 as=5.22 pd=23.22 ps=23.22

* compensation: Miller across the sinks, from each output to their gates
XCCP voutp vcmfb3 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCCN voutn vcmfb3 sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* estimated wire loads
CW1 vcmfb3 vss 30f
CW2 x vss 10f
CW3 y vss 10f
CW4 xo vss 10f
.ends cmfb_dda
