# urban-hush: adc_driver build and sign-off
PYTHON  ?= /usr/bin/python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists layout function measure-test flow flow-test test signoff crossings mismatch clean

all: netlists logic-build function

include mk/logic.mk

# generated netlists, remade from their scripts
netlists: ip/trim_dac.spice

ip/trim_dac.spice: ip/trim_dac.py
	$(PYTHON) ip/trim_dac.py

# drawn first stage, needs the klayout module
layout: build/layout/stage1.gds

build/layout/stage1.gds: layout/stage1.py
	$(PYTHON_EXE) layout/stage1.py

# whole circuit at the typical corner, nominal devices
function: netlists logic-build layout
	signoff sim signoff/adc_driver.toml function --corner tt --samples 0

# known-answer runs of the bench measurements
measure-test:
	tests/run_measure.sh

# trim controller through the stock OpenROAD flow, about 2 CPU-minutes
flow:
	flow/run.sh

# known-answer runs of the flow's report reader
flow-test:
	tests/run_flow_figures.sh

# everything from source, the controller, measurement and flow-reader tests, then sign-off on every configuration
test: netlists logic-test measure-test flow-test signoff

signoff: netlists logic-build layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# each block's shortest testbench at the crossings of the specification's ranges, outside CI
CROSSING_CORNERS := ss_cold ff_low_hot ss_rc_low ff_rc_high
CROSSING_BENCHES := openloop loop cmloop cmerror noise trimspan dac_startup comparator trim_dac function

crossings: netlists logic-build layout
	@mkdir -p build/crossings
	@status=0; for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	  signoff sim benches/crossings/crossings.toml $$bench --corner $$corner --samples 0 \
	    > build/crossings/$$bench.$$corner.log 2>&1 || status=1; \
	  echo "== $$bench $$corner"; grep -E "^$$bench |^row " build/crossings/$$bench.$$corner.log; \
	done; done; exit $$status

# the common-mode error and the function over 20 mismatch samples at ss_cold, outside CI
mismatch: netlists logic-build layout
	@mkdir -p build/crossings
	@status=0; signoff sim benches/crossings/mismatch.toml cmerror function --corner ss_cold --samples 20 \
	  > build/crossings/mismatch.ss_cold.log 2>&1 || status=$$?; \
	cat build/crossings/mismatch.ss_cold.log; exit $$status

clean:
	rm -rf build
