* output common-mode loop: folded-cascode differential-difference amplifier on voutp, voutn and vcm
.subckt cmfb_dda voutp voutn vcm vcmfb3 ibda vdd vss

* junctions: ad = as = 0.29 W, pd = ps = W + 0.58 nf
* Every current source that the offset sees runs at long L and sits on res_high_po, so its current
* is set mostly by the resistor: tails and bias legs 0.1 V, mirror 0.2 V, folding sources 0.13 to 0.19 V.

* tail bias diode, 10 uA from the leg, two tail units
XMBD ibda ibda nbd vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=8 ad=9.28 as=9.28 pd=36.64 ps=36.64
XRBD nbd vss vss sky130_fd_pr__res_high_po w=2.85 l=85

* pair on voutp against vcm, 5 uA a side
* Native devices, because their sources stay between 0.35 and 1.35 V for gates from 0.4 to 1.4 V.
* The 160 kOhm between the split tails keeps the pair linear over 0.55 V each way.
* 80/0.9 for matching, since the natives carry the largest share of the offset.
XMA1 x voutp sa1 vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.9 nf=16 ad=23.2 as=23.2 pd=89.28 ps=89.28
XMA2 y vcm sa2 vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.9 nf=16 ad=23.2 as=23.2 pd=89.28 ps=89.28
XRA sa1 sa2 vss sky130_fd_pr__res_high_po w=0.35 l=160
XMTA1 sa1 ibda ta1 vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=4 ad=4.64 as=4.64 pd=18.32 ps=18.32
XMTA2 sa2 ibda ta2 vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=4 ad=4.64 as=4.64 pd=18.32 ps=18.32
XRTA1 ta1 vss vss sky130_fd_pr__res_high_po w=1.41 l=85
XRTA2 ta2 vss vss sky130_fd_pr__res_high_po w=1.41 l=85

* pair on voutn against vcm
XMB1 x voutn sb1 vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.9 nf=16 ad=23.2 as=23.2 pd=89.28 ps=89.28
XMB2 y vcm sb2 vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.9 nf=16 ad=23.2 as=23.2 pd=89.28 ps=89.28
XRB sb1 sb2 vss sky130_fd_pr__res_high_po w=0.35 l=160
XMTB1 sb1 ibda tb1 vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=4 ad=4.64 as=4.64 pd=18.32 ps=18.32
XMTB2 sb2 ibda tb2 vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=4 ad=4.64 as=4.64 pd=18.32 ps=18.32
XRTB1 tb1 vss vss sky130_fd_pr__res_high_po w=1.41 l=85
XRTB2 tb2 vss vss sky130_fd_pr__res_high_po w=1.41 l=85

* folding bias, 12.5 uA
XMNP vbp ibda np vss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=10 ad=11.6 as=11.6 pd=45.8 ps=45.8
XRNP np vss vss sky130_fd_pr__res_high_po w=2.85 l=68
XMPB vbp vbp pb vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=6 nf=24 ad=69.6 as=69.6 pd=253.92 ps=253.92
XRPB vdd pb vss sky130_fd_pr__res_high_po w=5.73 l=230

* folding sources, 12.5 uA: 10 uA for the pairs and 2.5 uA for the cascodes
* Their mismatch is divided by the pairs' transconductance, so the current is kept just above what
* the pairs take at rest. Large area because pfet_01v8_lvt matches poorly.
XMPX x vbp px vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=6 nf=24 ad=69.6 as=69.6 pd=253.92 ps=253.92
XRPX vdd px vss sky130_fd_pr__res_high_po w=5.73 l=230
XMPY y vbp py vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=6 nf=24 ad=69.6 as=69.6 pd=253.92 ps=253.92
XRPY vdd py vss sky130_fd_pr__res_high_po w=5.73 l=230

* starvation clamp
* When the pairs steer more into one folding node than its source gives, that node pulls the other
* down through a diode, so neither falls below its pair's sources. Both diodes sit at 0 V at rest,
* so they neither leak nor add offset.
XMQX x x y vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XMQY y y x vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58

* cascode gate: a cascode copy at its current density, 10 uA below a 27 kOhm drop
* The folding nodes sit 0.26 to 0.34 V below vdd, which leaves the sources 0.13 V and the natives
* 0.1 V of drain voltage at ss_hot with a gate at 1.4 V.
XMNC cascode ibda nc vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=8 ad=9.28 as=9.28 pd=36.64 ps=36.64
XRNC nc vss vss sky130_fd_pr__res_high_po w=2.85 l=85
XRC vdd drop vss sky130_fd_pr__res_high_po w=0.35 l=27
XMPC cascode cascode drop vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=9.28 as=9.28 pd=34.32 ps=34.32

* cascodes, 2.5 uA
XMKX xo cascode x vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16
XMKY vcmfb3 cascode y vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16

* mirror, 2.5 uA
* Kept short, because a longer mirror puts its pole near 2 MHz and slows the common-mode kick.
XMNX xo xo nx vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XRNX nx vss vss sky130_fd_pr__res_high_po w=0.69 l=150
XMNY vcmfb3 xo ny vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XRNY ny vss vss sky130_fd_pr__res_high_po w=0.69 l=150

* compensation: Miller across the sinks, from each output to their gates
XCCP voutp vcmfb3 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCCN voutn vcmfb3 sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* estimated wire loads
CW1 vcmfb3 vss 30f
CW2 x vss 10f
CW3 y vss 10f
CW4 xo vss 10f
.ends cmfb_dda
