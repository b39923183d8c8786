output common-mode error measurement against points with known common modes around three references

.options num_threads=1
vdummy x 0 1
rdummy x 0 1

.control
op

* +-0.5 V differential about 0.905 V and then 0.897 V, against 0.9 V: 5 mV
compose outp values 1.405 0.405 1.397 0.397
compose outn values 0.405 1.405 0.397 1.397
compose ref values 0.9 0.9 0.9 0.9
.include ../../benches/measure/cm_error.inc
if abs(error_mv-5) < 1e-6
  echo "PASS common mode of both outputs"
else
  echo "FAIL common mode of both outputs: error_mv $&error_mv, expected 5"
end

* errors of -7, +2 and +1 mV about 0.85, 0.9 and 0.95 V, worst first
compose outp values 1.343 1.402 1.451
compose outn values 0.343 0.402 0.451
compose ref values 0.85 0.9 0.95
.include ../../benches/measure/cm_error.inc
if abs(error_mv-7) < 1e-6
  echo "PASS worst first"
else
  echo "FAIL worst first: error_mv $&error_mv, expected 7"
end

* the same points in the other order, worst last
compose outp values 1.451 1.402 1.343
compose outn values 0.451 0.402 0.343
compose ref values 0.95 0.9 0.85
.include ../../benches/measure/cm_error.inc
if abs(error_mv-7) < 1e-6
  echo "PASS worst last"
else
  echo "FAIL worst last: error_mv $&error_mv, expected 7"
end
.endc
.end
