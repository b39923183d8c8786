# urban-hush: adc_driver build and sign-off
PYTHON  ?= /usr/bin/python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists layout function measure-test table-test yield-test model-test split-test flow flow-test test signoff crossings range datasheet datasheet-plots clean

all: netlists logic-build function

include mk/logic.mk

# generated netlists, remade from their scripts
netlists: ip/trim_dac.spice ip/feedback.spice

ip/trim_dac.spice: ip/trim_dac.py
	$(PYTHON) ip/trim_dac.py

ip/feedback.spice: ip/feedback.py
	$(PYTHON) ip/feedback.py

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

# known-answer runs of the reader behind the datasheet plots, needs numpy
table-test:
	$(PYTHON) tests/run_bench_table.py

# known-answer runs of the trim yield script, needs numpy
yield-test:
	$(PYTHON) tests/run_trim_yield.py

# known-answer runs of the model's fit, its figures and the Icarus model
model-test:
	$(PYTHON) tests/run_model_tests.py

# known-answer runs of the integrated noise split, needs numpy
split-test:
	$(PYTHON) tests/run_noise_split.py

# trim controller through the stock OpenROAD flow, about 2 CPU-minutes
flow:
	flow/run.sh

# known-answer runs of the flow's report reader
flow-test:
	tests/run_flow_figures.sh

# everything from source, the controller, measurement, yield, model and flow-reader tests, then sign-off on every configuration
test: netlists logic-test logic-count-test measure-test table-test yield-test model-test split-test flow-test signoff

signoff: netlists logic-build layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# each block's shortest testbench at the crossings of the specification's ranges, outside CI
CROSSING_CORNERS := ss_cold ff_low_hot ss_rc_low ff_rc_high
CROSSING_BENCHES := openloop loop cmloop cmerror acquire powerup noise outnoise decision trimspan dac_startup comparator trim_dac function

crossings: netlists logic-build layout
	@mkdir -p build/crossings
	@status=0; for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	  signoff sim benches/crossings/crossings.toml $$bench --corner $$corner --samples 0 \
	    > build/crossings/$$bench.$$corner.log 2>&1 || status=1; \
	  echo "== $$bench $$corner"; grep -E "^$$bench |^row " build/crossings/$$bench.$$corner.log; \
	done; done; exit $$status

# operating ranges, each bracketed at the sign-off corners with nominal devices, outside CI
# Each run is one signoff sim with its own log in build/range. A row that misses outside its range
# is the point of the run, so only a run that breaks fails the target. A run with RANGE_CORNERS_name
# runs at those corners only: the low-supply runs move fast and typical devices to 1.71 V, where
# the ss corners already are.
RANGE_CONFIG  := benches/range/range.toml
RANGE_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
RANGE_RUNS    := swing swing_low_supply input_cm input_cm_gain input_cm_edge load load_edge load_idle \
                 vcm vcm_gain vcm_low_supply vcm_trim vcm_low vcm_high vcm_function \
                 clock clock_slow clock_function ibias ibias_low ibias_high ibias_function
RANGE_swing          := transfer --at swing=1.2,1.4,1.6
RANGE_swing_low_supply := transfer --at swing=1.2,1.4 --at vdd=1.71
RANGE_CORNERS_swing_low_supply := tt,ff_cold,ff_hot
RANGE_input_cm       := transfer openloop --at vin_cm=0.3,0.45,0.75,0.9
RANGE_input_cm_gain  := openloop --at vin_cm=0.5,0.55,0.8,0.85
RANGE_input_cm_edge  := transfer --at vin_cm=0.5,0.85
RANGE_load           := loop cmloop settle --at cload=3p,4p
RANGE_load_edge      := loop --at cload=2.2p,2.5p
RANGE_load_idle      := loop cmloop settle --at cload_idle=0,0.1p
RANGE_vcm            := transfer trimspan --at vcm_v=0.75,0.8,1.0,1.05
RANGE_vcm_gain       := openloop --at vcm_v=0.75,0.8
RANGE_vcm_low_supply := openloop --at vcm_v=0.75,0.8 --at vdd=1.71
RANGE_CORNERS_vcm_low_supply := tt,ff_cold,ff_hot
RANGE_vcm_trim       := trimspan --at vcm_v=0.7
RANGE_vcm_low        := cmerror --at vcm_low=0.75 --at vcm_high=0.9
RANGE_vcm_high       := cmerror --at vcm_low=0.9 --at vcm_high=0.975,1.0,1.05
RANGE_vcm_function   := function --at vcm_v=0.75,1.0
RANGE_clock          := comparator --at tclk=588n,500n
RANGE_clock_slow     := comparator --at tclk=4u
RANGE_clock_function := function --at tclk=714n
RANGE_ibias          := openloop loop cmloop settle trimspan --at ibias_a=8u,12u
RANGE_ibias_low      := openloop --at ibias_a=9u,9.5u
RANGE_ibias_high     := openloop loop settle trimspan function --at ibias_a=15u
RANGE_ibias_function := function --at ibias_a=8u,12u

range: netlists logic-build layout
	@rm -f $(RANGE_RUNS:%=build/range/%.log)
	@$(MAKE) --no-print-directory $(RANGE_RUNS:%=build/range/%.log)
	@status=0; for log in $(RANGE_RUNS:%=build/range/%.log); do \
	  grep -q "^Not a sign-off" $$log || { echo "$$log: signoff sim did not finish"; status=1; }; \
	  ! grep -E ": ([0-9]+ of [0-9]+ runs failed|ngspice:|the measure|the deck)" $$log || status=1; \
	done; exit $$status

build/range/%.log:
	@mkdir -p $(@D)
	@echo "== range $*: $(RANGE_$*)"
	@/usr/bin/time -f "cpu %U s user, %S s system, %e s wall" signoff sim $(RANGE_CONFIG) $(RANGE_$*) \
	  --corner $(or $(RANGE_CORNERS_$*),$(RANGE_CORNERS)) --samples 0 -j 2 --out build/signoff/range.$* > $@ 2>&1; \
	  grep -E "^[a-z]+ [a-z_0-9]+ .*: |^cpu " $@

# datasheet plots into doc/plots, outside CI, needs matplotlib and numpy
# Every run copies its tables out of its run folder, which the next run of the same bench empties.
# The openloop corners therefore run one after another, beside the other benches, two runs at a time.
DATASHEET_CONFIG  := benches/datasheet/datasheet.toml
DATASHEET_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
DATASHEET_PLOTS   := doc/plots/openloop.png doc/plots/settle.png doc/plots/noise.png doc/plots/trim.png
OPENLOOP_RUNS     := $(DATASHEET_CORNERS:%=build/datasheet/openloop.%/sim.log)
PLOT_COMMON       := benches/datasheet/bench_table.py benches/datasheet/figure.py

datasheet: netlists layout
	rm -rf build/datasheet
	$(MAKE) --no-print-directory -j2 datasheet-plots

datasheet-plots: $(DATASHEET_PLOTS)

build/datasheet/%/sim.log:
	@mkdir -p $(@D)
	@bench=$(firstword $(subst ., ,$*)); corner=$(lastword $(subst ., ,$*)); \
	echo "signoff sim $(DATASHEET_CONFIG) $$bench --corner $$corner --samples 0"; \
	signoff sim $(DATASHEET_CONFIG) $$bench --corner $$corner --samples 0 > $(@D)/sim.out 2>&1 \
	  || { cat $(@D)/sim.out; exit 1; }; \
	cp build/signoff/datasheet.sim.$$bench/spec/$$bench/$$corner/*.dat $(@D)/ && mv $(@D)/sim.out $@

build/datasheet/openloop.ss_cold/sim.log: | build/datasheet/openloop.tt/sim.log
build/datasheet/openloop.ss_hot/sim.log: | build/datasheet/openloop.ss_cold/sim.log
build/datasheet/openloop.ff_cold/sim.log: | build/datasheet/openloop.ss_hot/sim.log
build/datasheet/openloop.ff_hot/sim.log: | build/datasheet/openloop.ff_cold/sim.log

doc/plots/openloop.png: benches/datasheet/plot_openloop.py $(OPENLOOP_RUNS) $(PLOT_COMMON)
	$(PYTHON) $< $@ $(foreach corner,$(DATASHEET_CORNERS),$(corner)=build/datasheet/openloop.$(corner)/openloop.dat)

doc/plots/settle.png: benches/datasheet/plot_settle.py build/datasheet/settle.tt/sim.log $(PLOT_COMMON)
	$(PYTHON) $< $@ 2p=build/datasheet/settle.tt/settle_2p.dat 0.3p=build/datasheet/settle.tt/settle_0.3p.dat

doc/plots/noise.png: benches/datasheet/plot_noise.py build/datasheet/noise_sweep.tt/sim.log $(PLOT_COMMON)
	$(PYTHON) $< $@ build/datasheet/noise_sweep.tt/noise_sweep.dat

doc/plots/trim.png: benches/datasheet/plot_trim.py build/datasheet/trim_sweep.tt/sim.log $(PLOT_COMMON)
	$(PYTHON) $< $@ build/datasheet/trim_sweep.tt/trim_sweep.dat

clean:
	rm -rf build
