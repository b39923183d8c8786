trim_ctrl in d_cosim: one trim against a behavioural comparator, then a restore
* Run from the project root after make logic-build (reads build/trim_ctrl.vvp).

.options num_threads=1

.param vdd = 1.8
.param vos = 13.4
.csparam supply = {vdd}
.csparam expected_trim = 38
.csparam expected_load = 5

* Stimulus
vclk clk 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
vrst rst_n 0 pwl(0 0 2.3u 0 2.302u {vdd})
vstart trim_start 0 pwl(0 0 5.3u 0 5.302u {vdd} 8.3u {vdd} 8.302u 0)
vload load 0 pwl(0 0 42.3u 0 42.302u {vdd} 46.3u {vdd} 46.302u 0)
vci5 code_in5 0 0
vci4 code_in4 0 0
vci3 code_in3 0 0
vci2 code_in2 0 {vdd}
vci1 code_in1 0 0
vci0 code_in0 0 {vdd}

* Comparator model
* The sign of vos - (2c - 63 - s) u, in DAC units. The search cell feeds side 2,
* so it takes one unit off while search is high.
bcmp cmp 0 v = {vdd} * (({vos}
+ - 2 * (32 * v(code5) + 16 * v(code4) + 8 * v(code3) + 4 * v(code2) + 2 * v(code1) + v(code0)) / {vdd}
+ + 63 + v(search) / {vdd}) > 0 ? 1 : 0)

* Controller
ain [clk rst_n trim_start load code_in5 code_in4 code_in3 code_in2 code_in1 code_in0 cmp]
+ [clk_d rst_n_d trim_start_d load_d code_in5_d code_in4_d code_in3_d code_in2_d code_in1_d code_in0_d cmp_d] to_logic
actl [clk_d rst_n_d trim_start_d load_d code_in5_d code_in4_d code_in3_d code_in2_d code_in1_d code_in0_d cmp_d]
+ [code5_d code4_d code3_d code2_d code1_d code0_d busy_d search_d cmp_en_d az_d sample_d strobe_d] controller
aout [code5_d code4_d code3_d code2_d code1_d code0_d busy_d search_d cmp_en_d az_d sample_d strobe_d]
+ [code5 code4 code3 code2 code1 code0 busy search cmp_en az sample strobe] to_analog

.model to_logic adc_bridge in_low = 0.9 in_high = 0.9 rise_delay = 2n fall_delay = 2n
.model controller d_cosim simulation = "ivlng" sim_args = ["build/trim_ctrl.vvp"]
.model to_analog dac_bridge out_low = 0 out_high = {vdd} out_undef = 0.9 t_rise = 2n t_fall = 2n

.control
save code5 code4 code3 code2 code1 code0 busy
tran 10n 52u

* Every figure starts at -1, which a failed measure would leave in place
let busy_mid = -1
let busy_end = -1
let trim5 = -1
let trim4 = -1
let trim3 = -1
let trim2 = -1
let trim1 = -1
let trim0 = -1
let load5 = -1
let load4 = -1
let load3 = -1
let load2 = -1
let load1 = -1
let load0 = -1

meas tran busy_mid find v(busy) at = 22u
meas tran busy_end find v(busy) at = 41u
meas tran trim5 find v(code5) at = 41u
meas tran trim4 find v(code4) at = 41u
meas tran trim3 find v(code3) at = 41u
meas tran trim2 find v(code2) at = 41u
meas tran trim1 find v(code1) at = 41u
meas tran trim0 find v(code0) at = 41u
meas tran load5 find v(code5) at = 51u
meas tran load4 find v(code4) at = 51u
meas tran load3 find v(code3) at = 51u
meas tran load2 find v(code2) at = 51u
meas tran load1 find v(code1) at = 51u
meas tran load0 find v(code0) at = 51u

* Decode
* ngspice control lines read > and < as redirections, so gt and lt are used.
let half = supply / 2
let trim_code = 32 * (trim5 gt half) + 16 * (trim4 gt half) + 8 * (trim3 gt half)
+ + 4 * (trim2 gt half) + 2 * (trim1 gt half) + (trim0 gt half)
let load_code = 32 * (load5 gt half) + 16 * (load4 gt half) + 8 * (load3 gt half)
+ + 4 * (load2 gt half) + 2 * (load1 gt half) + (load0 gt half)
let missing = (busy_mid lt 0) + (busy_end lt 0) + (trim5 lt 0) + (trim4 lt 0) + (trim3 lt 0)
+ + (trim2 lt 0) + (trim1 lt 0) + (trim0 lt 0) + (load5 lt 0) + (load4 lt 0) + (load3 lt 0)
+ + (load2 lt 0) + (load1 lt 0) + (load0 lt 0)

* Checks
* A check counts only when it is shown to pass, so a line that fails to
* evaluate leaves the deck failing.
let passed = 0
if missing eq 0
  let passed = passed + 1
else
  echo FAIL: $&missing measures did not run
end
if (busy_mid gt 0.9 * supply) and (busy_end lt 0.1 * supply)
  let passed = passed + 1
else
  echo FAIL: busy was not high during the trim or did not fall after it
end
if trim_code eq expected_trim
  let passed = passed + 1
else
  echo FAIL: the trim ended at code $&trim_code, expected $&expected_trim
end
if load_code eq expected_load
  let passed = passed + 1
else
  echo FAIL: the restore gave code $&load_code, expected $&expected_load
end

echo trim_code = $&trim_code
echo load_code = $&load_code
let failures = 4 - passed
echo failures = $&failures
if passed eq 4
  quit 0
end
quit 1
.endc

.end
