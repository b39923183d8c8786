* closed-loop dc transfer from vectors vin (source, differential) and vout (output, differential),
* one entry a point, and the feedback resistance in resistor
* A missing vector leaves valid at 0, and so does a resistor that no replica could read.
let valid = 0
let valid = length(vout) eq length(vin) and length(vin) ge 3 and resistor gt 1k and resistor lt 100k
if valid eq 0
  echo "Error: vin and vout are missing, differ in length or hold fewer than 3 points, or resistor is out of range"
  quit 1
end
let last = length(vin)-1
let run = vin[last]-vin[0]
if abs(run) lt 1m
  echo "Error: vin hardly moves over the sweep"
  quit 1
end

* worst error against -Rf/(Rin+Rs), as the function testbench reads it
let ideal = -resistor/(resistor+50)
let error_mv = 1e3*vecmax(abs(vout-ideal*vin))
echo "error_mv = $&error_mv"

* departure from the line through the end points, and the gain along that line
let slope = (vout[last]-vout[0])/run
let line = vout[0]+slope*(vin-vin[0])
let nonlinearity_mv = 1e3*vecmax(abs(vout-line))
let gain_error_pct = 100*(slope/ideal-1)
echo "nonlinearity_mv = $&nonlinearity_mv"
echo "gain_error_pct = $&gain_error_pct"

* output reached at both ends
let swing_v = abs(vout[0])
if abs(vout[last]) lt swing_v
  let swing_v = abs(vout[last])
end
echo "swing_v = $&swing_v"
