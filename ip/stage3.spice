* third stage: class-A PMOS common-source output, crossed between halves
.subckt stage3 b1 b2 voutp voutn vcmfb3 vdd vss

* junctions: ad = as = 0.29 W, pd = ps = W + 0.58 nf
* drivers, 150 uA: 230/300 copies of the stage-2 loads, with more drain voltage
XMP1 voutp b2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=230 l=1.5 nf=46 ad=66.7 as=66.7 pd=256.7 ps=256.7
XMP2 voutn b1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=230 l=1.5 nf=46 ad=66.7 as=66.7 pd=256.7 ps=256.7

* sinks, 120 uA: the drivers' 150 uA less about 30 uA through the 5 kOhm network to the 0.6 V source
XMN1 voutp vcmfb3 vss vss sky130_fd_pr__nfet_01v8 w=96 l=1 nf=24 ad=27.8 as=27.8 pd=109.9 ps=109.9
XMN2 voutn vcmfb3 vss vss sky130_fd_pr__nfet_01v8 w=96 l=1 nf=24 ad=27.8 as=27.8 pd=109.9 ps=109.9

* estimated wire loads
CW1 voutp vss 30f
CW2 voutn vss 30f
.ends stage3
