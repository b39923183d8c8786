# trim_ctrl constraints, 1 MHz trim clock
source /opt/signoff/sdc.tcl

set period 1000.0
create_clock -name clk -period $period [get_ports clk]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# drivers and loads
# Every output drives one sky130_fd_sc_hd__buf_2 (1.7 fF) in the adc_driver
# netlist, and we allow 10 fF of route to it, as the netlist does after it.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.012 [all_outputs]

set outside [at_mean_arrival clk]
set async_inputs [get_ports {rst_n trim_start load code_in[*]}]
set analog_outputs [get_ports {code[*] busy search cmp_en az sample strobe}]

# comparator decision
# strobe rises at the edge that starts the decide cycle and cmp is taken at
# the edge that ends it. The late budget is the strobe's own 2 ns output
# budget, a buf_2 each way (about 0.3 ns each in the slow Liberty at 12 fF)
# and the latch's resolve time (1.98 ns at worst in the comparator testbench),
# rounded up to 5 ns. The early budget covers the end of a trim, where cmp_en
# falls on the capturing edge and the comparator forces cmp low through its
# output gates and both buffers. The cmp_en flop's clock-to-output alone is
# about 0.2 ns at the fast corner.
set_input_delay {*}$outside -max 5.0 [get_ports cmp]
set_input_delay {*}$outside -min 0.2 [get_ports cmp]

# lines to the analog blocks
# Each must reach its buffer within 2 ns of the edge, because the cmp budget
# above counts on strobe doing so. The analog side holds nothing past an edge.
set_output_delay {*}$outside -max [expr {$period - 2.0}] $analog_outputs
set_output_delay {*}$outside -min 0.0 $analog_outputs

# asynchronous inputs
# trim_start, load and code_in go through two-flop synchronisers. rst_n may
# be released at any time, because on the first edge after it only the
# synchronisers' first stages can change. The input delay only anchors these
# paths, the bound keeps their routes short, and hold is not checked.
set_input_delay {*}$outside 0.0 $async_inputs
set_max_delay -ignore_clock_latency -from $async_inputs 5.0
set_false_path -hold -from $async_inputs
