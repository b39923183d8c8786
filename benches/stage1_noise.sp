stage1 input noise at 100 kHz, trim DAC at mid-code, loaded by the second stage

.options num_threads=1
.include $ROOT/ip/stage2.spice
.include $ROOT/ip/cmfb_ota.spice
.include $ROOT/ip/bias_gen.spice

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 0.9
ibias 0 ibias 10u

* inputs at the amplifier's own common mode, noiseless drive
vsp inp 0 0.75 ac 1
vsn inn 0 0.75

* first stage, its common-mode loop and the second stage as its load
XBIAS ibias ibt1 ibl1 ib2 ibda ibot ibdac ibcmp vcasn vs2ref vdd 0 bias_gen
XDUT inp inn a1 a2 vcmfb1 vcasn ibt1 ibl1 ibdac vcm vdd 0 0 0 0 0 0 vdd 0 stage1
XS2 a1 a2 b1 b2 s2 g2 g2 ib2 vdd 0 stage2
XCM1 s2 vs2ref vcmfb1 ibot vdd 0 cmfb_ota

* the legs of the output common-mode amplifier and the comparator end in diodes here
XLDA ibda ibda 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XLCP ibcmp ibcmp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16

.control
noise v(b1,b2) vsp dec 1 100k 100k
.include $ROOT/benches/measure/referred_noise.inc
.endc
.end
