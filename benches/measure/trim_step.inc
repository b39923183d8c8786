* one step of the trim search, from vectors code, weight and difference
* code holds the bit on trial (of value weight) set, and difference is v(voutp)-v(voutn) at that
* code. The comparator reads high when voutp is above voutn, and the controller then keeps the bit.
* The step leaves code as the next trial, or as the result once weight has fallen below 1.
let valid = 0
let valid = (length(code) eq 1) and (length(weight) eq 1) and (length(difference) eq 1)
if valid eq 0
  echo "Error: code, weight or difference is missing"
  quit 1
end

let valid = 0
let valid = (weight eq 32) or (weight eq 16) or (weight eq 8) or (weight eq 4) or (weight eq 2) or (weight eq 1)
if valid eq 0
  echo "Error: weight is not one bit of a 6-bit code"
  quit 1
end

let valid = 0
let valid = ((floor(code/weight)-2*floor(code/(2*weight))) eq 1) and (code le 63) and (floor(code) eq code)
if valid eq 0
  echo "Error: code is not a 6-bit code with the bit on trial set"
  quit 1
end

* keep or clear
if difference le 0
  let code = code-weight
end

* next bit on trial
let weight = weight/2
if weight ge 1
  let code = code+weight
end
