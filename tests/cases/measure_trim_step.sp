trim search step against a made-up driver whose output falls by 0.5 mV a code

.options num_threads=1
vdummy x 0 1
rdummy x 0 1

.control
op

* The made-up driver has an input offset of offset_in and a DAC step of 0.25 mV at the input, with
* zero trim halfway between codes 31 and 32, so code c gives v(voutp)-v(voutn) of
* 2*(offset_in-0.25m*(c-31.5)). The search must end at the last code that leaves it positive.
set offsets = ( 1.75m -4.25m 20m -20m )
set expected = ( 38 14 63 0 )
set trials = ( 32 48 40 36 38 39 )
foreach case 1 2 3 4
  let offset_in = $offsets[$case]
  let code = 32
  let weight = 32
  let misses = 0
  let step = 1
  foreach bit 5 4 3 2 1 0
    if ($case = 1) and (code ne $trials[$&step])
      let misses = misses+1
    end
    let step = step+1
    let difference = 2*(offset_in-0.25m*(code-31.5))
.include ../../benches/measure/trim_step.inc
  end
  if (code eq $expected[$case]) and (weight lt 1)
    echo "PASS search, case $case: code $&code"
  else
    echo "FAIL search, case $case: code $&code, expected $expected[$case]"
  end
  if $case = 1
    if misses eq 0
      echo "PASS trial codes, case 1"
    else
      echo "FAIL trial codes, case 1: $&misses differ from 32 48 40 36 38 39"
    end
  end
end
.endc
.end
