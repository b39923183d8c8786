adc_driver whole circuit: power-up, reset, production trim through the controller, then a staircase

.options num_threads=1
.include $ROOT/ip/amp.spice
.include $ROOT/ip/adc_driver.spice

* supply ramp and references
vdd vdd 0 pwl(0 0 5u {vdd})
vcm vcm 0 pwl(0 0 5u 0.9)
ibias 0 ibias 10u

* sources through 50 Ohm: held at 0.6 V through power-up and trim, then -0.5, 0 and +0.5 V differential
vsp sp 0 pwl(0 0 5u 0.6 80u 0.6 80.002u 0.35 84u 0.35 84.002u 0.6 88u 0.6 88.002u 0.85)
vsn sn 0 pwl(0 0 5u 0.6 80u 0.6 80.002u 0.85 84u 0.85 84.002u 0.6 88u 0.6 88.002u 0.35)
rsp sp vinp 50
rsn sn vinn 50

* trim clock, reset and start, 2 ns edges
vclk clk 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
vrst rst_n 0 pwl(0 0 8.3u 0 8.302u {vdd})
vstart trim_start 0 pwl(0 0 20.3u 0 20.302u {vdd} 24.3u {vdd} 24.302u 0)

* driver with the SAR's sampling capacitors
XDUT vinp vinn voutp voutn vcm ibias code5 code4 code3 code2 code1 code0 search cmp_en az sample strobe cmp vdd 0
+ adc_driver
cl1 voutp 0 2p
cl2 voutn 0 2p

* trim controller in d_cosim, no stored code to load
ain [clk rst_n trim_start load code_in5 code_in4 code_in3 code_in2 code_in1 code_in0 cmp]
+ [clk_d rst_n_d trim_start_d load_d code_in5_d code_in4_d code_in3_d code_in2_d code_in1_d code_in0_d cmp_d] to_logic
actl [clk_d rst_n_d trim_start_d load_d code_in5_d code_in4_d code_in3_d code_in2_d code_in1_d code_in0_d cmp_d]
+ [code5_d code4_d code3_d code2_d code1_d code0_d busy_d search_d cmp_en_d az_d sample_d strobe_d] controller
aout [code5_d code4_d code3_d code2_d code1_d code0_d busy_d search_d cmp_en_d az_d sample_d strobe_d]
+ [code5 code4 code3 code2 code1 code0 busy search cmp_en az sample strobe] to_analog
vload load 0 0
vci5 code_in5 0 0
vci4 code_in4 0 0
vci3 code_in3 0 0
vci2 code_in2 0 0
vci1 code_in1 0 0
vci0 code_in0 0 0

* The bridges stand for the controller's own output cells, with their edges.
.model to_logic adc_bridge in_low = 0.9 in_high = 0.9 rise_delay = 0.2n fall_delay = 0.2n
.model controller d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/trim_ctrl.vvp"]
.model to_analog dac_bridge out_low = 0 out_high = {vdd} out_undef = 0 t_rise = 0.5n t_fall = 0.5n

.control
save v(vdd) v(voutp) v(voutn) v(sp) v(sn) i(vdd) v(busy) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 100n 92u
let vout = v(voutp)-v(voutn)
let vin = v(sp)-v(sn)
let supply_power = -v(vdd)*i(vdd)

* offset before and after the trim, referred to the input
meas tran before avg vout from=18u to=20u
meas tran after avg vout from=76u to=80u
let pretrim_uv = before/2*1e6
let offset_uv = abs(after/2*1e6)
echo "pretrim_uv = $&pretrim_uv"
echo "offset_uv = $&offset_uv"

* idle power after the trim, feedback network included
meas tran power avg supply_power from=76u to=80u
let power_mw = power*1e3
echo "power_mw = $&power_mw"

* staircase error against -Rf/(Rin+Rs)
let ideal = -10k/(10k+50)
meas tran outneg avg vout from=83u to=84u
meas tran inneg avg vin from=83u to=84u
meas tran outzero avg vout from=87u to=88u
meas tran inzero avg vin from=87u to=88u
meas tran outpos avg vout from=91u to=92u
meas tran inpos avg vin from=91u to=92u
let errneg = abs(outneg-ideal*inneg)
let errzero = abs(outzero-ideal*inzero)
let errpos = abs(outpos-ideal*inpos)
let error = errneg
if errzero gt error
  let error = errzero
end
if errpos gt error
  let error = errpos
end
let error_mv = error*1e3
echo "error_mv = $&error_mv"

* trimmed code, for the record
meas tran c5 find v(code5) at=78u
meas tran c4 find v(code4) at=78u
meas tran c3 find v(code3) at=78u
meas tran c2 find v(code2) at=78u
meas tran c1 find v(code1) at=78u
meas tran c0 find v(code0) at=78u
meas tran vhigh find v(vdd) at=78u
let half = vhigh/2
let trim_code = 32*(c5 gt half)+16*(c4 gt half)+8*(c3 gt half)+4*(c2 gt half)+2*(c1 gt half)+(c0 gt half)
echo "trim_code = $&trim_code"
.endc
.end
