* output common-mode loop: folded-cascode differential-difference amplifier on voutp, voutn and vcm
.subckt cmfb_dda voutp voutn vcm vcmfb3 ibda vdd vss

* junctions: ad = as = 0.29 W, pd = ps = W + 0.58 nf
* The output common mode moves by each source's current mismatch over the pairs' transconductance.
* Every current source that the offset sees is therefore long, large and sits on res_high_po, so its
* current is set mostly by the resistor: 0.1 V at the tails, 0.3 V at the mirror, 0.16 V at the
* folding sources, which is all the room that the folding nodes leave under vdd.

* tail bias diode, 10 uA from the leg, the same as one tail
XMBD ibda ibda nbd vss sky130_fd_pr__nfet_01v8 w=64 l=8 nf=16 ad=18.56 as=18.56 pd=73.28 ps=73.28
XRBD nbd vss vss sky130_fd_pr__res_high_po w=5.73 l=170

* pair on voutp against vcm, 10 uA a side
* Native devices, because their sources stay between 0.35 and 1.3 V for gates from 0.4 to 1.4 V.
* 75 kOhm between the split tails keeps each pair linear over 0.55 V each way with twice the
* transconductance of 5 uA tails on 150 kOhm. The resistor is wide, because a mismatch between the
* two pairs' resistors sets their gains apart and moves the common mode at the ends of the swing.
* 160/0.9 natives, whose threshold mismatch goes straight to the output common mode.
XMA1 x voutp sa1 vss sky130_fd_pr__nfet_03v3_nvt w=160 l=0.9 nf=32 ad=46.4 as=46.4 pd=178.56 ps=178.56
XMA2 y vcm sa2 vss sky130_fd_pr__nfet_03v3_nvt w=160 l=0.9 nf=32 ad=46.4 as=46.4 pd=178.56 ps=178.56
XRA sa1 sa2 vss sky130_fd_pr__res_high_po w=1.41 l=320
XMTA1 sa1 ibda ta1 vss sky130_fd_pr__nfet_01v8 w=64 l=8 nf=16 ad=18.56 as=18.56 pd=73.28 ps=73.28
XMTA2 sa2 ibda ta2 vss sky130_fd_pr__nfet_01v8 w=64 l=8 nf=16 ad=18.56 as=18.56 pd=73.28 ps=73.28
XRTA1 ta1 vss vss sky130_fd_pr__res_high_po w=5.73 l=170
XRTA2 ta2 vss vss sky130_fd_pr__res_high_po w=5.73 l=170

* pair on voutn against vcm
XMB1 x voutn sb1 vss sky130_fd_pr__nfet_03v3_nvt w=160 l=0.9 nf=32 ad=46.4 as=46.4 pd=178.56 ps=178.56
XMB2 y vcm sb2 vss sky130_fd_pr__nfet_03v3_nvt w=160 l=0.9 nf=32 ad=46.4 as=46.4 pd=178.56 ps=178.56
XRB sb1 sb2 vss sky130_fd_pr__res_high_po w=1.41 l=320
XMTB1 sb1 ibda tb1 vss sky130_fd_pr__nfet_01v8 w=64 l=8 nf=16 ad=18.56 as=18.56 pd=73.28 ps=73.28
XMTB2 sb2 ibda tb2 vss sky130_fd_pr__nfet_01v8 w=64 l=8 nf=16 ad=18.56 as=18.56 pd=73.28 ps=73.28
XRTB1 tb1 vss vss sky130_fd_pr__res_high_po w=5.73 l=170
XRTB2 tb2 vss vss sky130_fd_pr__res_high_po w=5.73 l=170

* folding bias, 25 uA: 2.5 tail legs, device and resistor scaled together
XMNP vbp ibda np vss sky130_fd_pr__nfet_01v8 w=160 l=8 nf=40 ad=46.4 as=46.4 pd=183.2 ps=183.2
XRNP np vss vss sky130_fd_pr__res_high_po w=5.73 l=68.4
XMPB vbp vbp pb vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=6 nf=24 ad=69.6 as=69.6 pd=253.92 ps=253.92
XRPB vdd pb vss sky130_fd_pr__res_high_po w=5.73 l=115

* folding sources, 25 uA: 20 uA for the pairs and 5 uA for the cascodes
* Their mismatch is divided by the pairs' transconductance, so the current is kept just above what
* the pairs take at rest. Large area, because pfet_01v8_lvt matches poorly.
XMPX x vbp px vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=6 nf=24 ad=69.6 as=69.6 pd=253.92 ps=253.92
XRPX vdd px vss sky130_fd_pr__res_high_po w=5.73 l=115
XMPY y vbp py vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=6 nf=24 ad=69.6 as=69.6 pd=253.92 ps=253.92
XRPY vdd py vss sky130_fd_pr__res_high_po w=5.73 l=115

* starvation clamp
* When the pairs steer more into one folding node than its source gives, that node pulls the other
* down through a diode, so neither falls below its pair's sources. Both diodes sit at 0 V at rest,
* so they neither leak nor add offset.
XMQX x x y vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XMQY y y x vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58

* cascode gate: a cascode copy at its current density, 10 uA below a 23 kOhm drop
* The folding nodes sit about 0.3 V below vdd. Higher, the sources lose output resistance and the
* cascodes' mismatch reaches the output; lower, the natives lose their drain voltage at a 1.4 V gate.
XMNC cascode ibda nc vss sky130_fd_pr__nfet_01v8 w=64 l=8 nf=16 ad=18.56 as=18.56 pd=73.28 ps=73.28
XRNC nc vss vss sky130_fd_pr__res_high_po w=5.73 l=170
XRC vdd drop vss sky130_fd_pr__res_high_po w=0.35 l=24
XMPC cascode cascode drop vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=9.28 as=9.28 pd=34.32 ps=34.32

* cascodes, 5 uA, long for matching
XMKX xo cascode x vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=8 ad=9.28 as=9.28 pd=36.64 ps=36.64
XMKY vcmfb3 cascode y vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=8 ad=9.28 as=9.28 pd=36.64 ps=36.64

* mirror, 5 uA on 0.3 V of degeneration
* Kept at L = 2, because a longer mirror puts its pole near 2 MHz and slows the common-mode kick.
XMNX xo xo nx vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=18.32 ps=18.32
XRNX nx vss vss sky130_fd_pr__res_high_po w=1.41 l=230
XMNY vcmfb3 xo ny vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=18.32 ps=18.32
XRNY ny vss vss sky130_fd_pr__res_high_po w=1.41 l=230

* compensation: Miller across the sinks, from each output to their gates
* About 1 pF each, four times the first value: the pairs' doubled transconductance made the loop
* ring after a sampling capacitor pulled the outputs down, and the larger capacitors damp it.
XCCP voutp vcmfb3 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCCN voutn vcmfb3 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* estimated wire loads
CW1 vcmfb3 vss 30f
CW2 x vss 10f
CW3 y vss 10f
CW4 xo vss 10f
.ends cmfb_dda
