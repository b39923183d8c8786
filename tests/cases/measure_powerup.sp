power-up measurement against a settled offset and a 1 MHz ring, each above and below the reference

.options num_threads=1
vsupply supply 0 pwl(0 0 50u 1.8)
vref ref 0 pwl(0 0 50u 0.9)
rload supply 0 1k

.control
tran 10n 100u 0 10n
let pu_supply = v(supply)
let pu_ref = v(ref)
let late = time gt 80u

* common mode 5 mV above, 4 mV peak to peak of differential ring, and 0.3 V swings before the window
let ring = 2m*sin(2*pi*1e6*time)
let early = 0.3*(1-late)*sin(2*pi*2e6*time)
let pu_outp = pu_ref+5m+0.5*ring+early
let pu_outn = pu_ref+5m-0.5*ring-early
.include ../../benches/measure/powerup.inc
if abs(cm_error_mv-5) < 0.01 and abs(swing_mv-4) < 0.01
  echo "PASS common mode above, ring"
else
  echo "FAIL common mode above, ring: cm_error_mv $&cm_error_mv, swing_mv $&swing_mv, expected 5 and 4"
end

* common mode 7 mV below, differential offset of -3 mV with no ring
let pu_outp = pu_ref-7m-1.5m+early
let pu_outn = pu_ref-7m+1.5m-early
.include ../../benches/measure/powerup.inc
if abs(cm_error_mv-7) < 0.01 and abs(swing_mv) < 1u
  echo "PASS common mode below, settled"
else
  echo "FAIL common mode below, settled: cm_error_mv $&cm_error_mv, swing_mv $&swing_mv, expected 7 and 0"
end
.endc
.end
