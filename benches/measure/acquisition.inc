* acquisition settling of acq_diff to 0.24 mV, plus phase then minus phase, each from acq_gate rising to falling
* Each phase's final value is the mean over its last tenth. A settling time counts from the closing edge to the
* last moment acq_diff lies outside the band, up to 1 % of the phase before the opening edge, where charge
* injection begins.
let valid = 0
let valid = length(acq_diff) eq length(time) and length(acq_common) eq length(time) and length(acq_gate) eq length(time)
if valid eq 0
  echo "Error: acq_diff, acq_common and acq_gate are missing or differ in length from time"
  quit 1
end

* switch edges
let gate_swing = vecmax(acq_gate)-vecmin(acq_gate)
if gate_swing lt 0.5
  echo "Error: acq_gate never switches"
  quit 1
end
let gate_mid = (vecmax(acq_gate)+vecmin(acq_gate))/2
let close1 = -1
let open1 = -1
let close2 = -1
let open2 = -1
meas tran close1 when acq_gate=$&gate_mid rise=1
meas tran open1 when acq_gate=$&gate_mid fall=1
meas tran close2 when acq_gate=$&gate_mid rise=2
meas tran open2 when acq_gate=$&gate_mid fall=2
let ordered = close1 gt 0 and open1 gt close1 and close2 gt open1 and open2 gt close2
if ordered eq 0
  echo "Error: acq_gate does not close and open the switches twice, closing first"
  quit 1
end

* A measure that fails keeps the value set here, which voids the figure below.
let band = 0.24m
let final1 = 0
let final2 = 0
let residue1 = 1
let residue2 = 1
let last1 = -1
let last2 = -1
let common1 = -1
let common2 = -1

* plus phase
let phase = open1-close1
let tail_start = open1-phase/10
let settle_end = open1-phase/100
meas tran final1 avg acq_diff from=$&tail_start to=$&settle_end
let error = abs(acq_diff-final1)-band
meas tran residue1 max error from=$&tail_start to=$&settle_end
meas tran last1 when error=0 fall=last from=$&close1 to=$&settle_end
meas tran common1 min acq_common from=$&close1 to=$&open1

* minus phase
let phase = open2-close2
let tail_start = open2-phase/10
let settle_end = open2-phase/100
meas tran final2 avg acq_diff from=$&tail_start to=$&settle_end
let error = abs(acq_diff-final2)-band
meas tran residue2 max error from=$&tail_start to=$&settle_end
meas tran last2 when error=0 fall=last from=$&close2 to=$&settle_end
meas tran common2 min acq_common from=$&close2 to=$&open2

* The zero-differential case draws equal charge on both sides and would pass without moving, so the
* phases must sit at full scale of opposite signs, plus first.
if final1 lt 0.5 or final2 gt -0.5
  echo "Error: the acquisitions are not at full scale, plus then minus"
  quit 1
end
if residue1 ge 0 or residue2 ge 0
  echo "Error: acq_diff is still outside 0.24 mV of its final value at the end of an acquisition"
  quit 1
end
if common1 lt 0 or common2 lt 0
  echo "Error: no output common mode was read during an acquisition"
  quit 1
end
if last1 lt close1 or last2 lt close2
  echo "Error: acq_diff never leaves its 0.24 mV band after a closing edge"
  quit 1
end

let t_plus_ns = (last1-close1)*1e9
let t_minus_ns = (last2-close2)*1e9
let t_ns = t_plus_ns
if t_minus_ns gt t_plus_ns
  let t_ns = t_minus_ns
end
let cm_min_v = common1
if common2 lt common1
  let cm_min_v = common2
end
echo "t_plus_ns = $&t_plus_ns"
echo "t_minus_ns = $&t_minus_ns"
echo "t_ns = $&t_ns"
echo "cm_min_v = $&cm_min_v"
