* open-loop gain at the lowest frequency and its first fall through 0 dB
* needs the real vector gain, in dB, in the current ac plot
let gain_db = gain[0]
let crossing = -1
meas ac crossing when gain=0 fall=1
if crossing < 0
  echo "Error: the open-loop gain never falls through 0 dB"
  quit 1
end
let ugb_mhz = crossing/1e6
echo "gain_db = $&gain_db"
echo "ugb_mhz = $&ugb_mhz"
