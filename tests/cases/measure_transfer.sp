closed-loop transfer measurement against points with known errors about the ideal gain

.options num_threads=1
vdummy x 0 1
rdummy x 0 1

.control
op

* A 4.3 kOhm feedback unit, as at a low-resistor corner, makes the ideal gain -4300/4350.
* Against a gain of -1 every figure below would move by milli-volts.
let resistor = 4.3k
let ideal = -4300/4350

* errors of +0.2, +0.1, +0.6, +0.1 and -0.4 mV over -1 to +1 V
* worst error 0.6 mV, end-point line 0.3 mV steeper than ideal, so 0.7 mV off it at 0 V
compose vin values (-1) (-0.5) 0 0.5 1
compose offsets values 0.2m 0.1m 0.6m 0.1m (-0.4m)
let vout = ideal*vin+offsets
.include ../../benches/measure/transfer.inc
let expected_gain = 100*0.3m/abs(ideal)
let expected_swing = abs(ideal)+0.2m
if abs(error_mv-0.6) < 1e-6
  echo "PASS worst error, rising sweep"
else
  echo "FAIL worst error, rising sweep: error_mv $&error_mv, expected 0.6"
end
if abs(nonlinearity_mv-0.7) < 1e-6
  echo "PASS end-point line, rising sweep"
else
  echo "FAIL end-point line, rising sweep: nonlinearity_mv $&nonlinearity_mv, expected 0.7"
end
if abs(gain_error_pct-expected_gain) < 1e-6
  echo "PASS gain error above ideal, rising sweep"
else
  echo "FAIL gain error above ideal, rising sweep: gain_error_pct $&gain_error_pct, expected $&expected_gain"
end
if abs(swing_v-expected_swing) < 1e-9
  echo "PASS smaller end first"
else
  echo "FAIL smaller end first: swing_v $&swing_v, expected $&expected_swing"
end

* the same points, falling, so the smaller end comes last
compose vin values 1 0.5 0 (-0.5) (-1)
compose offsets values (-0.4m) 0.1m 0.6m 0.1m 0.2m
let vout = ideal*vin+offsets
.include ../../benches/measure/transfer.inc
if abs(error_mv-0.6) < 1e-6
  echo "PASS worst error, falling sweep"
else
  echo "FAIL worst error, falling sweep: error_mv $&error_mv, expected 0.6"
end
if abs(nonlinearity_mv-0.7) < 1e-6
  echo "PASS end-point line, falling sweep"
else
  echo "FAIL end-point line, falling sweep: nonlinearity_mv $&nonlinearity_mv, expected 0.7"
end
if abs(gain_error_pct-expected_gain) < 1e-6
  echo "PASS gain error above ideal, falling sweep"
else
  echo "FAIL gain error above ideal, falling sweep: gain_error_pct $&gain_error_pct, expected $&expected_gain"
end
if abs(swing_v-expected_swing) < 1e-9
  echo "PASS smaller end last"
else
  echo "FAIL smaller end last: swing_v $&swing_v, expected $&expected_swing"
end

* a straight line at 0.2 % less gain than ideal, so 1.977 mV short at each end
compose vin values (-1) (-0.5) 0 0.5 1
let vout = 0.998*ideal*vin
.include ../../benches/measure/transfer.inc
let expected_error = 1e3*0.002*abs(ideal)
let expected_swing = 0.998*abs(ideal)
if abs(error_mv-expected_error) < 1e-6
  echo "PASS error of a low gain"
else
  echo "FAIL error of a low gain: error_mv $&error_mv, expected $&expected_error"
end
if abs(nonlinearity_mv) < 1e-6
  echo "PASS straight line"
else
  echo "FAIL straight line: nonlinearity_mv $&nonlinearity_mv, expected 0"
end
if abs(gain_error_pct+0.2) < 1e-6
  echo "PASS gain error below ideal"
else
  echo "FAIL gain error below ideal: gain_error_pct $&gain_error_pct, expected -0.2"
end
if abs(swing_v-expected_swing) < 1e-9
  echo "PASS equal ends"
else
  echo "FAIL equal ends: swing_v $&swing_v, expected $&expected_swing"
end
.endc
.end
