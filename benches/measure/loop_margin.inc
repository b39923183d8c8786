* phase margin from the voltage and current injections tv and ti of Tian's probe
let t = (tv*ti-1)/(tv+ti+2)
let mag = db(t)
let phase = 180*cph(t)/pi

* loop gain at the bottom of the sweep, which stands for dc
let loop_gain_db = mag[0]
echo "loop_gain_db = $&loop_gain_db"
let crossover = -1
meas ac crossover when mag=0 fall=1
if crossover < 0
  echo "Error: the loop gain never falls through 0 dB"
  quit 1
end
meas ac phc find phase when mag=0 fall=1

* A lagging loop keeps its sign, so a crossover beyond -180 deg gives a negative margin.
* The phase of an opened common-mode loop can wind upwards instead, and there the margin is
* the angle between t and -1 at the crossover.
let pm_deg = 180+phc
if phc > 0
  let principal = phc-360*floor((phc+180)/360)
  let pm_deg = 180-abs(principal)
end
echo "pm_deg = $&pm_deg"
