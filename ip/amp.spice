* three-stage RNMC amplifier with a common-mode loop for every stage
* Each common-mode loop runs through one pair of pins (vcmfb1 and vcmfb1g, g2sense and g2, vcmfb3 and vcmfb3g),
* which the level above joins, so that the cmloop testbench can open it there.
.subckt amp inp inn voutp voutn vcm ibt1 ibl1 ib2 ibda ibot ibdac vcasn vs2ref d5 d4 d3 d2 d1 d0 search
+ vcmfb1 vcmfb1g g2sense g2 vcmfb3 vcmfb3g vdd vss

XS1 inp inn a1 a2 vcmfb1g vcasn ibt1 ibl1 ibdac vcm d5 d4 d3 d2 d1 d0 search vdd vss stage1
XS2 a1 a2 b1 b2 s2 g2 g2sense ib2 vdd vss stage2
XS3 b1 b2 voutp voutn vcmfb3g vdd vss stage3
XCM3 voutp voutn vcm vcmfb3 ibda vdd vss cmfb_dda
XCM1 s2 vs2ref vcmfb1 ibot vdd vss cmfb_ota

* outer Miller, a to the output that is inverted from it, 1.9 pF
* Sized with gm1 for a gain-bandwidth of at least 20 MHz from the slope at ss_hot.
XCM1P a1 z1p sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCM1N a2 z1n sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* inner Miller across stage 2, 2.6 pF: damps the stage-2 and output pole pair with the load at 2 pF or 0.3 pF
XCM2P a1 z2p sky130_fd_pr__cap_mim_m3_1 w=36 l=36
XCM2N a2 z2n sky130_fd_pr__cap_mim_m3_1 w=36 l=36
* nulling resistors, 0.64 kOhm with Cm1 and 1.2 kOhm with Cm2
* The Cm1 zero (130 MHz) sits above the pole pair, so the open-loop gain falls through 0 dB
* without a shelf. A larger Cm1 resistor buys phase margin, but its zero then holds the gain a few
* dB above unity up to the pole pair and lifts the closed-loop noise there. The Cm2 zero (51 MHz)
* buys the phase margin at ff_hot.
XRZ1P z1p voutp vss sky130_fd_pr__res_high_po w=5.73 l=10
XRZ1N z1n voutn vss sky130_fd_pr__res_high_po w=5.73 l=10
XRZ2P z2p b1 vss sky130_fd_pr__res_high_po w=5.73 l=20
XRZ2N z2n b2 vss sky130_fd_pr__res_high_po w=5.73 l=20

* estimated wire loads between the drawn first stage and the rest
CW1 a1 vss 15f
CW2 a2 vss 15f
CW3 z1p vss 5f
CW4 z1n vss 5f
CW5 z2p vss 5f
CW6 z2n vss 5f
.ends amp
