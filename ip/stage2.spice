* second stage: NMOS common-source pair on a tail, PMOS loads with a resistive common-mode sense
.subckt stage2 a1 a2 b1 b2 s2 g2 g2sense ib2 vdd vss

* junctions: ad = as = 0.29 W, pd = ps = W + 0.58 nf
* tail, 380 uA: 15 to 1 off the 28 uA leg, wide for a Vdsat near 0.08 V under s2 = 0.18 to 0.24 V
XMTD ib2 ib2 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=6 ad=6.96 as=6.96 pd=27.48 ps=27.48
XMT s2 ib2 vss vss sky130_fd_pr__nfet_01v8 w=360 l=0.5 nf=90 ad=104.4 as=104.4 pd=412.2 ps=412.2

* pair, 190 uA a side: gm2 near 3.5 mS for RNMC damping, wide for a low Vgs that leaves stage 1 its drain voltage
XM1 b1 a1 s2 vss sky130_fd_pr__nfet_01v8_lvt w=240 l=1 nf=48 ad=69.6 as=69.6 pd=267.8 ps=267.8
XM2 b2 a2 s2 vss sky130_fd_pr__nfet_01v8_lvt w=240 l=1 nf=48 ad=69.6 as=69.6 pd=267.8 ps=267.8

* loads, 190 uA: diodes for common mode, the stage-3 devices mirror them, L = 1.5 um for the stage gain
XMP1 b1 g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=1.5 nf=60 ad=87 as=87 pd=334.8 ps=334.8
XMP2 b2 g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=1.5 nf=60 ad=87 as=87 pd=334.8 ps=334.8

* common-mode sense, 500 kOhm a side
* The 2.9 pF bypass capacitors let the load gates follow b within a few ns. Without them the gates
* lag by the 1 us of the sense resistors against 4 pF of gate, and the stage falls into a
* common-mode relaxation oscillation at power-up. They must stay large against that gate
* capacitance, because at 1.9 pF the oscillation came back at ss_cold.
XR1 b1 g2sense vss sky130_fd_pr__res_high_po w=0.35 l=500
XR2 b2 g2sense vss sky130_fd_pr__res_high_po w=0.35 l=500
XC1 b1 g2sense sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XC2 b2 g2sense sky130_fd_pr__cap_mim_m3_1 w=38 l=38

* estimated wire loads
CW1 b1 vss 15f
CW2 b2 vss 15f
CW3 s2 vss 15f
CW4 g2 vss 15f
CW5 g2sense vss 5f
.ends stage2
