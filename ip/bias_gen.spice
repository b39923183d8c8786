* bias generator: one master on ibias, one mirrored leg a consumer
.subckt bias_gen ibias ibt1 ibl1 ib2 ibda ibot ibdac ibcmp vcasn vs2ref vdd vss

* junctions: ad = as = 0.29 W, pd = ps = W + 0.58 nf
* Mirrors are ratioed by whole 2 um (NMOS) or 4 um (PMOS) fingers, four or more to a device,
* because the kit's models bin on total width and narrow devices do not scale.

* NMOS master, 1 uA a finger at L = 2 for matching
XMN0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=10 ad=5.8 as=5.8 pd=25.8 ps=25.8

* NMOS legs sinking from the consumers' PMOS diodes
XMNT1 ibt1 ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=4.64 as=4.64 pd=20.64 ps=20.64
XMNOT ibot ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=10.32 ps=10.32
XMNDA ibdac ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=10.32 ps=10.32
XMNCP ibcmp ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=2.9 as=2.9 pd=12.9 ps=12.9
XMNP0 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=10 ad=5.8 as=5.8 pd=25.8 ps=25.8

* PMOS master, 2 uA a finger
XMP0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=5.8 as=5.8 pd=22.9 ps=22.9

* PMOS legs sourcing into the consumers' NMOS diodes
XMPL1 ibl1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=2 nf=14 ad=16.2 as=16.2 pd=64.1 ps=64.1
XMP2 ib2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=2 nf=14 ad=16.2 as=16.2 pd=64.1 ps=64.1
XMPDA ibda vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=5.8 as=5.8 pd=22.9 ps=22.9

* cascode gate: diode riding a floor resistor
* 10 uA at the stage-1 cascode's density, so its source sits near I R = 0.52 V
* The floor is set so that the stage-1 loads keep their saturation at ff and 85 C, where the
* cascodes still have about 0.3 V to spare.
XMPCS vcasn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=5.8 as=5.8 pd=22.9 ps=22.9
XMNCS vcasn vcasn nfloor vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=1 ad=0.73 as=0.73 pd=3.08 ps=3.08
XRF nfloor vss vss sky130_fd_pr__res_high_po w=1.41 l=229.2

* stage-2 common-source reference, 4 uA into 60 kOhm
* At 0.24 V the stage-2 tail stays saturated through the common-mode swings of a at power-up,
* while a stays low enough to leave the input pair its drain voltage at ff_hot.
XMPS2 vs2ref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16
XRS2 vs2ref vss vss sky130_fd_pr__res_high_po w=1.41 l=265

* estimated wire loads
CW1 vcasn vss 20f
CW2 vs2ref vss 20f
.ends bias_gen
