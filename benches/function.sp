adc_driver whole circuit: power-up, reset, production trim through the controller, then a staircase

* KLU takes a quarter off the run time of this transient, with the same figures
.options num_threads=1 klu
.include $ROOT/ip/amp.spice
.include $ROOT/ip/adc_driver.spice

* operating conditions, moved by signoff sim --at
* The measure windows are fixed in time, so tclk must stay at 1u or below for the trim to end by 47 us.
.param ibias_a=10u
.param vcm_v=0.9
.param tclk=1u

* supply ramp and references
vdd vdd 0 pwl(0 0 2u {vdd})
vcm vcm 0 pwl(0 0 2u {vcm_v})
ibias 0 ibias {ibias_a}

* sources through 50 Ohm: held at 0.6 V through power-up and trim, then -0.5, 0 and +0.5 V differential
vsp sp 0 pwl(0 0 2u 0.6 50u 0.6 50.002u 0.35 53u 0.35 53.002u 0.6 56u 0.6 56.002u 0.85)
vsn sn 0 pwl(0 0 2u 0.6 50u 0.6 50.002u 0.85 53u 0.85 53.002u 0.6 56u 0.6 56.002u 0.35)
rsp sp vinp 50
rsn sn vinn 50

* replica of one feedback resistor, for the ideal gain at the corner
* Each resistor is a square array of these units, as many groups in series as units in parallel,
* so one unit has its value. It sits at the resistor's working voltage.
vreplica replica 0 0.15
XRREPLICA replica 0 0 sky130_fd_pr__res_high_po w=2.85 l=42.63

* trim clock, reset and start, 2 ns edges
vclk clk 0 pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2-2n} {tclk})
vrst rst_n 0 pwl(0 0 3.3u 0 3.302u {vdd})
vstart trim_start 0 pwl(0 0 14.3u 0 14.302u {vdd} 18.3u {vdd} 18.302u 0)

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
save v(vdd) v(voutp) v(voutn) v(sp) v(sn) i(vdd) v(replica) i(vreplica) v(busy) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 100n 59u
.include $ROOT/benches/measure/function.inc
.endc
.end
