common-mode loop margin through Tian's probe around an ideal inverting two-pole loop

.options num_threads=1
* plant of -100 with poles at 100 kHz and 10 MHz, 10 kOhm in and 1 kOhm out
rx x1 0 10k
g1 0 n x1 0 1m
r1 n 0 100k
c1 n 0 15.9155p
g2 0 m n 0 1m
r2 m 0 1k
c2 m 0 15.9155p
ey ya 0 m 0 -1
ry ya y1 1k

* probe, named as in the common-mode loop testbench
vp1 x1 y1 dc 0 ac 0
ip1 0 y1 dc 0 ac 0

.control
set probe = 1
.include ../../benches/measure/cm_probe.inc
.include ../../benches/measure/loop_margin.inc
if abs(pm_deg-54.54) < 0.3
  echo "PASS common-mode probe"
else
  echo "FAIL common-mode probe: pm_deg $&pm_deg, expected 54.54"
end
.endc
.end
