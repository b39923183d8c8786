adc_driver noise at 100 kHz: amplifier alone and the closed-loop driver

.options num_threads=1
.include $ROOT/ip/amp.spice
.include $ROOT/ip/adc_driver.spice

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 0.9
ibias 0 ibias 10u
ibias2 0 ibias2 10u

* amplifier alone: bench feedback network with noiseless resistors, trim at mid-code
vsp sp 0 0.6 ac 1
vsn sn 0 0.6
rsp sp vinp 50 noisy=0
rsn sn vinn 50 noisy=0
rinp vinp inn 5k noisy=0
rfp voutp inn 5k noisy=0
rinn vinn inp 5k noisy=0
rfn voutn inp 5k noisy=0
cfp voutp inn 1.6p
cfn voutn inp 1.6p
XBIAS ibias ibt1 ibl1 ib2 ibda ibot ibdac ibcmp vcasn vs2ref vdd 0 bias_gen
XAMP inp inn voutp voutn vcm ibt1 ibl1 ib2 ibda ibot ibdac vcasn vs2ref vdd 0 0 0 0 0 0
+ vcmfb1 vcmfb1 g2 g2 vcmfb3 vcmfb3 vdd 0 amp
XCMP voutp voutn vcm ibcmp 0 0 0 0 cmp vdd 0 comparator
cl1 voutp 0 2p
cl2 voutn 0 2p

* closed-loop driver with its own resistors
vtp tp 0 0.6 ac 1
vtn tn 0 0.6
rtp tp tinp 50 noisy=0
rtn tn tinn 50 noisy=0
vcode d5 0 {vdd}
XDUT tinp tinn toutp toutn vcm ibias2 d5 0 0 0 0 0 0 0 0 0 0 cmp2 vdd 0 adc_driver
cl3 toutp 0 2p
cl4 toutn 0 2p

.control
* amplifier alone, referred to its input
noise v(voutp,voutn) vsp dec 1 100k 100k
.include $ROOT/benches/measure/input_noise.inc

noise v(toutp,toutn) vtp dec 1 100k 100k
let closed_loop_nv = onoise_spectrum*1e9
echo "closed_loop_nv = $&closed_loop_nv"
.endc
.end
