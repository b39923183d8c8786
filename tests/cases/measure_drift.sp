offset drift against offsets with the largest at each end, in the middle, and the smallest in the middle

.options num_threads=1
vdummy x 0 1
rdummy x 0 1

.control
op
let temperature_cold = -40
let temperature_hot = 85

* cold, room and hot offsets in uV, and the drift in uV/C over the 125 C span
set cold = ( 300 -200 -100 50 )
set room = ( 100 100 250 -150 )
set hot = ( -200 300 50 100 )
set expected = ( 4 4 2.8 2 )
foreach case 1 2 3 4
  let offset_cold = $cold[$case]*1e-6
  let offset_room = $room[$case]*1e-6
  let offset_hot = $hot[$case]*1e-6
.include ../../benches/measure/drift.inc
  if abs(uv_per_c-$expected[$case]) < 1e-6
    echo "PASS drift, case $case"
  else
    echo "FAIL drift, case $case: uv_per_c $&uv_per_c, expected $expected[$case]"
  end
  let error = abs(offset_cold_uv-$cold[$case])+abs(offset_room_uv-$room[$case])+abs(offset_hot_uv-$hot[$case])
  if error < 1e-6
    echo "PASS offsets in uV, case $case"
  else
    echo "FAIL offsets in uV, case $case: $&offset_cold_uv $&offset_room_uv $&offset_hot_uv"
  end
end
.endc
.end
