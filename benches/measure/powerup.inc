* output common mode and differential swing over the last fifth of a power-up run
* The supply must be flat over that window, or the run ended before power-up did.
let valid = 0
let valid = length(pu_outp) eq length(time) and length(pu_outn) eq length(time) and length(pu_ref) eq length(time) and length(pu_supply) eq length(time)
if valid eq 0
  echo "Error: pu_outp, pu_outn, pu_ref and pu_supply are missing or differ in length from time"
  quit 1
end

let stop = time[length(time)-1]
let window = 0.8*stop
let pu_common = (pu_outp+pu_outn)/2-pu_ref
let pu_diff = pu_outp-pu_outn

* A measure that fails keeps the value set here, which voids the figure below.
let supply_high = 0
let supply_low = -1
let common_high = 1
let common_low = -1
let diff_high = 1
let diff_low = -1
meas tran supply_high max pu_supply from=$&window to=$&stop
meas tran supply_low min pu_supply from=$&window to=$&stop
meas tran common_high max pu_common from=$&window to=$&stop
meas tran common_low min pu_common from=$&window to=$&stop
meas tran diff_high max pu_diff from=$&window to=$&stop
meas tran diff_low min pu_diff from=$&window to=$&stop

if supply_low le 0 or supply_high-supply_low gt 1m
  echo "Error: the supply is not up and flat over the last fifth of the run"
  quit 1
end

let cm_error_mv = 1e3*abs(common_high)
if abs(common_low) gt abs(common_high)
  let cm_error_mv = 1e3*abs(common_low)
end
let swing_mv = 1e3*(diff_high-diff_low)
echo "cm_error_mv = $&cm_error_mv"
echo "swing_mv = $&swing_mv"
