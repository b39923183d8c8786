adc_driver integrated output noise into the 2 pF sampling capacitors, 10 Hz to 1 GHz, with its split

.options num_threads=1
.include $ROOT/ip/amp.spice

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 0.9
ibias 0 ibias 10u

* sources, 0.6 V through 50 Ohm
vsp sp 0 0.6 ac 1
vsn sn 0 0.6
rsp sp vinp 50
rsn sn vinn 50

* closed-loop driver at mid-code, comparator idle
* The blocks are wired as in adc_driver, with the code and control lines tied where its buffers
* would hold them, so that Tian's probe can sit between the feedback network and the amplifier.
XFB vinp vinn fbp fbn voutp voutn 0 feedback
XBIAS ibias ibt1 ibl1 ib2 ibda ibot ibdac ibcmp vcasn vs2ref vdd 0 bias_gen
XAMP inp inn voutp voutn vcm ibt1 ibl1 ib2 ibda ibot ibdac vcasn vs2ref vdd 0 0 0 0 0 0
+ vcmfb1 vcmfb1 g2 g2 vcmfb3 vcmfb3 vdd 0 amp
XCMP voutp voutn vcm ibcmp 0 0 0 0 cmp vdd 0 comparator
cl1 voutp 0 2p
cl2 voutn 0 2p

* probe, 0 V and 0 A at the operating point and in the noise run
vpp inp fbp dc 0 ac 0
vpn inn fbn dc 0 ac 0
iip fbn fbp dc 0 ac 0

.control
op

* loop gain, whose crossover and -180 deg point set the bands of the split
alter vsp acmag=0
.include $ROOT/benches/measure/diff_probe.inc
let t = (tv*ti-1)/(tv+ti+2)
let loop_re = real(t)
let loop_im = imag(t)
set wr_singlescale
set wr_vecnames
wrdata loop.dat loop_re loop_im
alter iip acmag=0
alter vsp acmag=1

* noise with each device's share, for the split by band and by block
noise v(voutp,voutn) vsp dec 20 10 1g 1
.include $ROOT/benches/measure/output_noise.inc
setplot previous
write split.raw
.endc
.end
