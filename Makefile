# urban-hush: adc_driver build and sign-off
PYTHON  ?= /usr/bin/python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

include mk/logic.mk

.PHONY: all netlists layout function measure-test test signoff clean

all: netlists logic-build function

# generated netlists, remade from their scripts
netlists: ip/trim_dac.spice

ip/trim_dac.spice: ip/trim_dac.py
	$(PYTHON) ip/trim_dac.py

# drawn first stage, needs the klayout module
layout: build/layout/stage1.gds

build/layout/stage1.gds: layout/stage1.py
	$(PYTHON_EXE) layout/stage1.py

# whole circuit at the typical corner, nominal devices
function: netlists logic-build
	signoff sim signoff/adc_driver.toml function --corner tt --samples 0

# known-answer runs of the bench measurements
measure-test:
	tests/run_measure.sh

# everything from source, the controller and measurement tests, then sign-off on every configuration
test: netlists logic-test measure-test signoff

signoff: netlists logic-build layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
