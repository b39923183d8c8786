* settling of vout after the step at 200 ns and of vcmo after the kick at 600 ns, run to 1000 ns
* The output must have settled inside each band by the end of its window, or the time is void.
meas tran vfinal avg vout from=550n to=600n
meas tran vstart avg vout from=150n to=200n
let band = 1e-3*abs(vfinal-vstart)
let error = abs(vout-vfinal)-band
meas tran residue max error from=550n to=600n
if residue >= 0
  echo "Error: the differential output is still outside 0.1% at 600 ns"
  quit 1
end
let tlast = -1
meas tran tlast when error=0 fall=last from=200n to=600n
if tlast < 0
  echo "Error: the differential output never leaves its 0.1% band after the step"
  quit 1
end
let t_ns = (tlast-200n)*1e9
echo "t_ns = $&t_ns"

* common mode within 1 mV of its final value
meas tran cmfinal avg vcmo from=950n to=1000n
let cmerror = abs(vcmo-cmfinal)-1m
meas tran cmresidue max cmerror from=950n to=1000n
if cmresidue >= 0
  echo "Error: the output common mode is still more than 1 mV off at 1000 ns"
  quit 1
end
let cmlast = 600n
meas tran cmlast when cmerror=0 fall=last from=600n to=1000n
let cm_t_ns = (cmlast-600n)*1e9
echo "cm_t_ns = $&cm_t_ns"
