* first stage: pfet_01v8_lvt pair, cascoded NMOS loads, offset trim DAC
.subckt stage1 inp inn a1 a2 vcmfb1 vcasn ibt1 ibl1 ibdac vcm d5 d4 d3 d2 d1 d0 search vdd vss

* junctions: ad = as = 0.29 W, pd = ps = W + 0.58 nf
* tail, 64 uA: 8 to 1 off the leg, long for Vdsat near 0.14 V at ss_cold
XMTD ibt1 ibt1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=17.16 ps=17.16
XMT tail ibt1 vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=1 nf=16 ad=37.1 as=37.1 pd=137.3 ps=137.3

* input pair, well on the tail: gm/Id near 12 at 32 uA
* L = 2 um keeps its output resistance with the 0.39 V of drain voltage left at ff_hot. Its gate
* capacitance loads the feedback node and costs loop phase margin, so the area stays near 320 um2.
XM1 a1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=160 l=2 nf=32 ad=46.4 as=46.4 pd=178.6 ps=178.6
XM2 a2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=160 l=2 nf=32 ad=46.4 as=46.4 pd=178.6 ps=178.6

* load bias diode, 28 uA from the leg, a copy of a load so the two match exactly
XMLD ibl1 ibl1 vss vss sky130_fd_pr__nfet_01v8 w=28 l=20 nf=14 ad=8.12 as=8.12 pd=36.12 ps=36.12

* loads: fixed part 28 uA
* L = 20 um and Vov near 0.35 V keep both their flicker and their thermal noise low against gm1.
XMB1 c1 ibl1 vss vss sky130_fd_pr__nfet_01v8 w=28 l=20 nf=14 ad=8.12 as=8.12 pd=36.12 ps=36.12
XMB2 c2 ibl1 vss vss sky130_fd_pr__nfet_01v8 w=28 l=20 nf=14 ad=8.12 as=8.12 pd=36.12 ps=36.12

* common-mode part, about 6 uA, small so the stage-1 loop sees little gate capacitance
XMC1 c1 vcmfb1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=10 nf=1 ad=0.87 as=0.87 pd=3.58 ps=3.58
XMC2 c2 vcmfb1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=10 nf=1 ad=0.87 as=0.87 pd=3.58 ps=3.58

* cascodes, 32 uA
XMK1 a1 vcasn c1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16
XMK2 a2 vcasn c2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16

* trim injects at the cascode sources
XDAC c1 c2 vcm ibdac d5 d4 d3 d2 d1 d0 search vdd vss trim_dac
.ends stage1
