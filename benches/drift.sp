adc_driver offset drift: trim at 27 C by a binary search on the output sign, offset at -40, 27 and 85 C

.options num_threads=1
.include $ROOT/ip/amp.spice
.include $ROOT/ip/adc_driver.spice

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 0.9
ibias 0 ibias 10u

* inputs held at 0.6 V through their 50 Ohm sources
vsp sp 0 0.6
vsn sn 0 0.6
rsp sp vinp 50
rsn sn vinn 50

* code lines, set by alter, starting at 100000, and the search line, high through the search
* as the controller holds it
vsearch search 0 {vdd}
vd5 d5 0 {vdd}
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
XDUT vinp vinn voutp voutn vcm ibias d5 d4 d3 d2 d1 d0 search 0 0 0 0 cmp vdd 0 adc_driver
cl1 voutp 0 2p
cl2 voutn 0 2p

.control
* The trim runs at 27 C whatever the corner's temperature. option temp sets the temperature of
* every device for the next analysis, the poly resistors' tc1 and tc2 included, and overrides the
* .temp line. It does not reload the netlist, so the sample keeps its mismatch.
option temp=27

* Every operating point of the driver needs gmin stepping, so direct Newton is skipped. The figures
* are the same and a run takes a fifth less time.
option noopiter

* trim search, MSB first, as the controller runs it
* Each plot is destroyed once read, so a failed operating point finds no v(voutp) from an earlier
* one, and the step or the check below ends the run with an error.
set code = 32
set weight = 32
foreach bit 5 4 3 2 1 0
  op
  let code = $code
  let weight = $weight
  let difference = v(voutp)-v(voutn)
.include $ROOT/benches/measure/trim_step.inc
  set code = $&code
  set weight = $&weight
  let high = v(vdd)
  foreach line 5 4 3 2 1 0
    let level = high*(floor(code/2^$line)-2*floor(code/2^($line+1)))
    alter vd$line dc=$&level
  end
  destroy $curplot
end
alter vsearch dc=0
echo "code = $code"

* offset at the trimmed code, with the feedback resistor and the supply current to show that
* the temperature took effect
set temperatures = ( -40 27 85 )
set labels = ( cold room hot )
set offsets = ( )
let index = 1
foreach temperature $temperatures
  option temp=$temperature
  op
  let solved = 0
  let solved = length(v(voutp)) eq 1
  if solved eq 0
    echo "Error: no operating point at $temperature C"
    quit 1
  end
  let offset = (v(voutp)-v(voutn))/2
  set offsets = ( $offsets $&offset )
  set label = $labels[$&index]
  let feedback_ohm = (v(xdut.inn)-v(vinp))/i(vsp)
  let supply_ma = -1e3*i(vdd)
  echo "feedback_ohm_$label = $&feedback_ohm"
  echo "supply_ma_$label = $&supply_ma"
  let index = index+1
  destroy $curplot
end

* box drift
let offset_cold = $offsets[1]
let offset_room = $offsets[2]
let offset_hot = $offsets[3]
let temperature_cold = $temperatures[1]
let temperature_hot = $temperatures[3]
.include $ROOT/benches/measure/drift.inc
.endc
.end
