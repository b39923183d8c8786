* stage-1 common-mode loop: holds the stage-2 common source at its reference
.subckt cmfb_ota s2 vs2ref vcmfb1 ibot vdd vss

* junctions: ad = as = 0.29 W, pd = ps = W + 0.58 nf
* tail, 12 uA: 3 to 1 off the leg
XMTD ibot ibot vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=18.32 ps=18.32
XMT tail ibot vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=12 ad=13.9 as=13.9 pd=55 ps=55

* PMOS pair, inputs near 0.2 V
XM1 d1 s2 tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM2 d2 vs2ref tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58

* diode loads, low so the pair keeps its drain voltage
XMN1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=10.32 ps=10.32
XMN2 d2 d2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=10.32 ps=10.32

* fold up to the output diode
* The output is a diode that the stage-1 common-mode devices copy, because their gate sits near 0.9 V,
* above the pair's common source. This loop then has one slow pole, at the stage-1 output.
XMN3 p3 d2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=10.32 ps=10.32
XMP4 p3 p3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16
XMP5 vcmfb1 p3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16

* output diode, a copy of a stage-1 common-mode device: 6 uA at balance, 0 to 12 uA of range
XMN6 vcmfb1 vcmfb1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=10 nf=1 ad=0.87 as=0.87 pd=3.58 ps=3.58

* estimated wire loads
CW1 vcmfb1 vss 20f
CW2 p3 vss 10f
.ends cmfb_ota
