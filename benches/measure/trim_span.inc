* trim span, the shorter side of zero trim, from the input-referred offsets at codes 0, 31, 32 and 63
* Zero trim lies halfway between codes 31 and 32.
let zero = (offset31+offset32)/2
let low_side = abs(offset0-zero)
let high_side = abs(offset63-zero)
let span_mv = 1e3*high_side
if low_side < high_side
  let span_mv = 1e3*low_side
end
echo "span_mv = $&span_mv"
