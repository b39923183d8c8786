trim span measurement against offsets with the short side low, high, and around a shifted zero

.options num_threads=1
vdummy x 0 1
rdummy x 0 1

.control
op

* short side at code 0: zero at 0, sides of 5 mV and 8 mV
let offset0 = -5e-3
let offset31 = -0.1e-3
let offset32 = 0.1e-3
let offset63 = 8e-3
.include ../../benches/measure/trim_span.inc
if abs(span_mv-5) < 1e-6
  echo "PASS short side low"
else
  echo "FAIL short side low: span_mv $&span_mv, expected 5"
end

* short side at code 63
let offset0 = -8e-3
let offset63 = 5e-3
.include ../../benches/measure/trim_span.inc
if abs(span_mv-5) < 1e-6
  echo "PASS short side high"
else
  echo "FAIL short side high: span_mv $&span_mv, expected 5"
end

* zero trim at +1 mV: sides of 7 mV and 8 mV
let offset0 = -6e-3
let offset31 = 0.9e-3
let offset32 = 1.1e-3
let offset63 = 9e-3
.include ../../benches/measure/trim_span.inc
if abs(span_mv-7) < 1e-6
  echo "PASS shifted zero"
else
  echo "FAIL shifted zero: span_mv $&span_mv, expected 7"
end
.endc
.end
