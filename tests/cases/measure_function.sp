whole-circuit figures against made-up waveforms with known offsets, power, errors and code

.options num_threads=1
.param eneg=0.2m ezero=0.5m epos=0.3m

* supply of 1.8 V into 1.8 kOhm, so 1.8 mW
vdd vdd 0 1.8
rload vdd 0 1.8k

* output: +1.2 mV before the trim, -0.3 mV after it, then the staircase with its errors
vop voutp 0 pwl(0 0.9012 14.5u 0.9012 15u 0.8997 50.5u 0.8997 51u {0.9+0.4942529+eneg}
+ 53.5u {0.9+0.4942529+eneg} 54u {0.9-ezero} 56.5u {0.9-ezero} 57u {0.9-0.4942529+epos} 59u {0.9-0.4942529+epos})
von voutn 0 0.9

* inputs: -0.5, 0 and +0.5 V differential from 50 us
vsp sp 0 pwl(0 0.6 50u 0.6 50.002u 0.35 53u 0.35 53.002u 0.6 56u 0.6 56.002u 0.85)
vsn sn 0 pwl(0 0.6 50u 0.6 50.002u 0.85 53u 0.85 53.002u 0.6 56u 0.6 56.002u 0.35)

* replica feedback resistor of 4.3 kOhm, as at a low-resistor corner
* Against a nominal 10 kOhm the ideal steps would sit 3.3 mV away.
vreplica replica 0 0.15
rreplica replica 0 4.3k

* code 100110, so 38
vc5 code5 0 1.8
vc4 code4 0 0
vc3 code3 0 0
vc2 code2 0 1.8
vc1 code1 0 1.8
vc0 code0 0 0

.control
* the worst error in each of the three steps in turn
set expected = ( 0.5 0.7 0.9 )
foreach case 1 2 3
  if $case = 2
    alterparam eneg=0.7m
    alterparam ezero=0.1m
    reset
  end
  if $case = 3
    alterparam eneg=0.1m
    alterparam ezero=0.2m
    alterparam epos=0.9m
    reset
  end
  tran 100n 59u
.include ../../benches/measure/function.inc
  if abs(error_mv-$expected[$case]) < 1e-3
    echo "PASS worst error, case $case"
  else
    echo "FAIL worst error, case $case: error_mv $&error_mv, expected $expected[$case]"
  end
  if abs(pretrim_uv-600) < 0.1
    echo "PASS pretrim_uv, case $case"
  else
    echo "FAIL pretrim_uv $&pretrim_uv, expected 600"
  end
  if abs(offset_uv-150) < 0.1
    echo "PASS offset_uv, case $case"
  else
    echo "FAIL offset_uv $&offset_uv, expected 150"
  end
  if abs(power_mw-1.8) < 1e-4
    echo "PASS power_mw, case $case"
  else
    echo "FAIL power_mw $&power_mw, expected 1.8"
  end
  if trim_code = 38
    echo "PASS trim_code, case $case"
  else
    echo "FAIL trim_code $&trim_code, expected 38"
  end
  destroy $curplot
end
.endc
.end
