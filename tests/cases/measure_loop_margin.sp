loop margin measurement against two-pole and three-pole loop gains written into Tian's injections

.options num_threads=1
vdummy x 0 dc 0 ac 1
rdummy x 0 1

.control
* Middlebrook's relations give tv and ti from the loop gain and the ratio of source to load impedance.
foreach ratio 0.1 10
  ac dec 40 10 2g
  let s = j(2*pi*real(frequency))
  let loopgain = 1000/((1+s/(2*pi*1e3))*(1+s/(2*pi*1e6)))
  let tv = (loopgain+1)*(1+$ratio)-1
  let ti = (loopgain+1)*(1+1/$ratio)-1
.include ../../benches/measure/loop_margin.inc
  if abs(pm_deg-51.90) < 0.3
    echo "PASS two-pole loop, impedance ratio $ratio"
  else
    echo "FAIL two-pole loop, impedance ratio $ratio: pm_deg $&pm_deg, expected 51.90"
  end
  if abs(loop_gain_db-60) < 0.01
    echo "PASS two-pole loop gain, impedance ratio $ratio"
  else
    echo "FAIL two-pole loop gain, impedance ratio $ratio: loop_gain_db $&loop_gain_db, expected 60"
  end
  destroy $curplot
end

* three real poles at 1 MHz and a gain of 100 cross over at -232.7 deg, an unstable loop
ac dec 40 10 2g
let s = j(2*pi*real(frequency))
let loopgain = 100/((1+s/(2*pi*1e6))^3)
let tv = (loopgain+1)*1.5-1
let ti = (loopgain+1)*3-1
.include ../../benches/measure/loop_margin.inc
if abs(pm_deg+52.68) < 0.5
  echo "PASS three-pole loop"
else
  echo "FAIL three-pole loop: pm_deg $&pm_deg, expected -52.68"
end
if abs(loop_gain_db-40) < 0.01
  echo "PASS three-pole loop gain"
else
  echo "FAIL three-pole loop gain: loop_gain_db $&loop_gain_db, expected 40"
end
.endc
.end
