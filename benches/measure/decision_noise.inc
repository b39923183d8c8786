* latch noise of one sample referred to the amplifier input, in uV rms
* The caller gives latch_total, the integrated noise at the latch input in V rms, and three
* differential phasors from one ac frequency in the passband: latch_ac at the latch input, out_ac
* at the driver output and source_ac across the driver's sources. The amplifier's input noise
* reaches the output through the noise gain, which is one more than the inverting gain that
* out_ac/source_ac measures.
let valid = 0
let valid = (length(latch_total) eq 1) and (length(latch_ac) eq 1) and (length(out_ac) eq 1) and (length(source_ac) eq 1)
if valid eq 0
  echo "Error: latch_total, latch_ac, out_ac or source_ac is missing or not one value"
  quit 1
end

let valid = 0
let valid = (latch_total gt 0) and (mag(latch_ac) gt 0) and (mag(out_ac) gt 0) and (mag(source_ac) gt 0)
if valid eq 0
  echo "Error: a zero noise or a zero phasor gives no figure"
  quit 1
end

let valid = 0
let valid = real(out_ac/source_ac) lt 0
if valid eq 0
  echo "Error: the driver's gain is not inverting, so its noise gain is not one more than it"
  quit 1
end

let cmp_gain = mag(latch_ac/out_ac)
let noise_gain = 1+mag(out_ac/source_ac)
let once_uv = 1e6*latch_total/(cmp_gain*noise_gain)
echo "cmp_gain = $&cmp_gain"
echo "noise_gain = $&noise_gain"
echo "once_uv = $&once_uv"
