* offset drift by the box method, from the input-referred offsets offset_cold, offset_room and
* offset_hot (V) and the ends of the range temperature_cold and temperature_hot (C)
* The box method takes the spread of the three offsets over the whole span, whichever temperature
* gives the largest or the smallest.
let valid = 0
let valid = (length(offset_cold) eq 1) and (length(offset_room) eq 1) and (length(offset_hot) eq 1)
if valid eq 0
  echo "Error: an offset is missing"
  quit 1
end

let valid = 0
let valid = (length(temperature_cold) eq 1) and (length(temperature_hot) eq 1)
if valid eq 0
  echo "Error: an end of the temperature range is missing"
  quit 1
end
if temperature_hot le temperature_cold
  echo "Error: the temperature range is empty"
  quit 1
end

let largest = offset_cold
let smallest = offset_cold
if offset_room gt largest
  let largest = offset_room
end
if offset_room lt smallest
  let smallest = offset_room
end
if offset_hot gt largest
  let largest = offset_hot
end
if offset_hot lt smallest
  let smallest = offset_hot
end
let uv_per_c = 1e6*(largest-smallest)/(temperature_hot-temperature_cold)

let offset_cold_uv = 1e6*offset_cold
let offset_room_uv = 1e6*offset_room
let offset_hot_uv = 1e6*offset_hot
echo "offset_cold_uv = $&offset_cold_uv"
echo "offset_room_uv = $&offset_room_uv"
echo "offset_hot_uv = $&offset_hot_uv"
echo "uv_per_c = $&uv_per_c"
