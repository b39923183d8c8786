# Trim controller: Icarus builds, testbench and d_cosim deck

LOGIC_RTL        := rtl/trim_ctrl.sv
LOGIC_COSIM_TOP  := benches/cosim/trim_ctrl_cosim.sv
LOGIC_TESTBENCH  := tests/trim_ctrl_tb.sv
LOGIC_COSIM_DECK := tests/cases/trim_ctrl_cosim.sp
LOGIC_VVP        := build/trim_ctrl.vvp
LOGIC_TB_VVP     := build/trim_ctrl_tb.vvp

.PHONY: logic-build logic-test

logic-build: $(LOGIC_VVP) $(LOGIC_TB_VVP)

$(LOGIC_VVP): $(LOGIC_COSIM_TOP) $(LOGIC_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s trim_ctrl_cosim -o $@ $^

$(LOGIC_TB_VVP): $(LOGIC_TESTBENCH) $(LOGIC_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s trim_ctrl_tb -o $@ $^

# Both runs must exit cleanly and print a zero failure count
logic-test: logic-build
	@status=0; vvp -n $(LOGIC_TB_VVP) > build/trim_ctrl_tb.log 2>&1 || status=$$?; \
	cat build/trim_ctrl_tb.log; \
	if [ $$status -ne 0 ]; then echo "trim_ctrl_tb: vvp exited with $$status"; exit 1; fi; \
	grep -q '^failures = 0$$' build/trim_ctrl_tb.log || { echo "trim_ctrl_tb: no clean failure count"; exit 1; }; \
	grep -q '^unknown_outputs = 0$$' build/trim_ctrl_tb.log || { echo "trim_ctrl_tb: no clean unknown count"; exit 1; }
	@status=0; ngspice -b $(LOGIC_COSIM_DECK) > build/trim_ctrl_cosim.log 2>&1 || status=$$?; \
	grep -E '^(FAIL|trim_code|load_code|failures)' build/trim_ctrl_cosim.log; \
	if [ $$status -ne 0 ]; then echo "trim_ctrl_cosim: ngspice exited with $$status"; exit 1; fi; \
	grep -q '^failures = 0$$' build/trim_ctrl_cosim.log || { echo "trim_ctrl_cosim: no clean failure count"; exit 1; }

# Known-answer runs of the count reader in the controller's sign-off bench
.PHONY: logic-count-test

logic-count-test:
	tests/run_logic_counts.sh
