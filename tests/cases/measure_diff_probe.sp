differential loop margin through Tian's probe around an ideal two-pole amplifier

.options num_threads=1
* amplifier of 1000 with poles at 10 kHz and 10 MHz, 10 kOhm on each input
rlp inp 0 10k
rln inn 0 10k
g1 0 x inp inn 1m
r1 x 0 1meg
c1 x 0 15.9155p
g2 0 y x 0 1m
r2 y 0 1k
c2 y 0 15.9155p
eop voutp 0 y 0 0.5
eon voutn 0 y 0 -0.5

* crossed feedback dividers, so the loop gain is the amplifier's gain over 3
rfp voutn fbp 10k
rgp fbp 0 10k
rfn voutp fbn 10k
rgn fbn 0 10k

* probe, named as in the loop testbench
vpp inp fbp dc 0 ac 1
vpn inn fbn dc 0 ac 1 180
iip fbn fbp dc 0 ac 0

.control
.include ../../benches/measure/diff_probe.inc
.include ../../benches/measure/loop_margin.inc
if abs(pm_deg-72.56) < 0.3
  echo "PASS differential probe"
else
  echo "FAIL differential probe: pm_deg $&pm_deg, expected 72.56"
end
.endc
.end
