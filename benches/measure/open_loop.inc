* open-loop gain at the lowest frequency, its first fall through 0 dB, and the gain-bandwidth
* read from the slope; needs the real vector gain, in dB, in the current ac plot
let gain_db = gain[0]
let crossing = -1
meas ac crossing when gain=0 fall=1
if crossing < 0
  echo "Error: the open-loop gain never falls through 0 dB"
  quit 1
end
if crossing < 1e6
  echo "Error: the open-loop gain falls through 0 dB below 1 MHz"
  quit 1
end

* |A(f)| f from 1 MHz up to the crossing, whose own value is the crossing frequency
* A zero that lifts the gain near unity leaves a shelf above 0 dB, so the first crossing alone
* reads high. The smallest |A| f on the way there is the bandwidth the loop can rely on.
let hertz = real(frequency)
let window = (hertz ge 1e6) and (hertz le crossing)
let slope_product = 10^(gain/20)*hertz
let gbw = vecmin(slope_product*window + 1e30*(1 - window))
if gbw > crossing
  let gbw = crossing
end
let crossing_mhz = crossing/1e6
let gbw_mhz = gbw/1e6
let ugb_mhz = gbw_mhz
echo "gain_db = $&gain_db"
echo "crossing_mhz = $&crossing_mhz"
echo "gbw_mhz = $&gbw_mhz"
echo "ugb_mhz = $&ugb_mhz"
