* trim comparator: two offset-stored preamplifiers, StrongARM latch, SR latch

* static gates for the control decode
.subckt comparator_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends comparator_inv

* slow inverter for the break-before-make gaps (long channels give about 1 ns)
.subckt comparator_delay a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends comparator_delay

.subckt comparator_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends comparator_nand2

.subckt comparator_nand3 a b c y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
.ends comparator_nand3

.subckt comparator_nor2 a b y vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends comparator_nor2

.subckt comparator_nor3 a b c y vdd vss
xpa mid1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpb mid2 b mid1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpc y c mid2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends comparator_nor3

* transmission gate, minimum size to keep charge injection and input load small
* Low-Vt devices are used because regular ones hardly conduct at 0.9 V when
* slow and cold at 1.71 V, and the clamps would then not settle within az.
.subckt comparator_switch a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends comparator_switch

* preamplifier, gain about 25 (load resistors near 220 kOhm)
* The PMOS loads take their gates from the midpoint of the two load resistors,
* so they are diodes for common mode and current sources for the difference.
* outp rises when inp is above inn.
.subckt comparator_preamp inp inn outp outn nbias vdd vss
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinp outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinn outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloadp outp mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloadn outn mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrp outp mid vss sky130_fd_pr__res_high_po w=0.35 l=240
xrn outn mid vss sky130_fd_pr__res_high_po w=0.35 l=240
.ends comparator_preamp

.subckt comparator inp inn vcm ib en az sample strobe out vdd vss

* control decode
xenb en enb vdd vss comparator_inv
xaznand az en azonb vdd vss comparator_nand2
xazinv azonb azon vdd vss comparator_inv
xclampnor sample enb clampon vdd vss comparator_nor2
xclampinv clampon clamponb vdd vss comparator_inv

* Input and vcm switches open a few ns after the latch-input clamps release,
* and never overlap each other.
xsdel1 sample sampleb vdd vss comparator_delay
xsdel2 sampleb sampled vdd vss comparator_delay
xvcmnor sampled enb inpond vcmon vdd vss comparator_nor3
xinpnor sampleb enb vcmond inpon vdd vss comparator_nor3
xvcminv vcmon vcmonb vdd vss comparator_inv
xvcmdel vcmonb vcmond vdd vss comparator_delay
xinpinv inpon inponb vdd vss comparator_inv
xinpdel inponb inpond vdd vss comparator_delay
xclknand strobe en clkb vdd vss comparator_nand2
xclkinv clkb clk vdd vss comparator_inv

* bias, off and pulled to the rails when en is low
xibsw ib en pbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xibswp ib enb pbias vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpoff pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpmirror nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnoff nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input switches
xswinp inp g1p inpon inponb vdd vss comparator_switch
xswinn inn g1n inpon inponb vdd vss comparator_switch
xswvcmp vcm g1p vcmon vcmonb vdd vss comparator_switch
xswvcmn vcm g1n vcmon vcmonb vdd vss comparator_switch

* stage 1, output offset stored on the coupling capacitors
xpre1 g1p g1n o1p o1n nbias vdd vss comparator_preamp

* band limit, 0.34 pF each across the stage-1 outputs
* This puts a pole near 1 MHz (0.65 to 1.0 MHz over the corners), which keeps most of the
* driver's wideband noise out of the decision and still settles within the sample cycle at
* 1 MHz. The two are crossed so that each output carries one top and one bottom plate.
xbwa o1p o1n sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xbwb o1n o1p sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xc1p o1p g2p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xc1n o1n g2n sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xclamp2p vcm g2p azon azonb vdd vss comparator_switch
xclamp2n vcm g2n azon azonb vdd vss comparator_switch

* stage 2
* Its clamps are held until sample rises, so they also store the charge that
* the stage-2 clamps inject when az falls.
xpre2 g2p g2n o2p o2n nbias vdd vss comparator_preamp
xc2p o2p lp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xc2n o2n ln sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xclamp3p vcm lp clampon clamponb vdd vss comparator_switch
xclamp3n vcm ln clampon clamponb vdd vss comparator_switch

* StrongARM latch, la falls when lp is above ln
* The pairs are longer than needed for speed to keep the latch offset near
* 4 mV, which is not auto-zeroed and is divided only by the preamplifier gain.
xltail ltail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlinp dp lp ltail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlinn dn ln ltail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlnp la lb dp vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnn lb la dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpp la lb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpn lb la vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlrstap la clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlrstbp lb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlrstdp dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlrstdn dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SR latch, holds while the StrongARM is precharged
* A low en sets q, because a symmetric latch can come out of the operating
* point balanced at mid-supply and draw crowbar current.
xsrq la qb en q vdd vss comparator_nand3
xsrqb lb q qb vdd vss comparator_nand2

* output, low when en is low
xoutnand q en outb vdd vss comparator_nand2
xoutinv outb out vdd vss comparator_inv

.ends comparator
