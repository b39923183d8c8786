#!/usr/bin/env bash
# Trim controller sign-off bench: model fit, trim bench around the model, reset bench
set -u
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}

fail() {
  echo "Error: $1" >&2
  exit 1
}

# Model parameters at the corner that signoff gives this bench
echo "model fitted at corner ${SIGNOFF_CORNER:-unnamed}"
python3 model/bench.py --parameters-only || fail "the model fit failed"

# Builds
iverilog -g2012 -Wall -I model -s trim_bench -o "$work/trim_bench.vvp" \
  benches/logic/trim_bench.sv benches/logic/comparator_model.sv model/amp_model.sv rtl/trim_ctrl.sv \
  || fail "iverilog failed on the trim bench"
iverilog -g2012 -Wall -s reset_bench -o "$work/reset_bench.vvp" \
  benches/logic/reset_bench.sv rtl/trim_ctrl.sv \
  || fail "iverilog failed on the reset bench"

# Runs
# A bench that finds failures still ends with $finish and exit 0. A non-zero
# exit means it stopped early, so its count would not cover the whole bench.
vvp -n "$work/trim_bench.vvp" +model_parameters="$work/model_parameters.txt" > "$work/trim_bench.log" 2>&1 \
  || { tail -n 20 "$work/trim_bench.log"; fail "the trim bench stopped early, see $work/trim_bench.log"; }
vvp -n "$work/reset_bench.vvp" > "$work/reset_bench.log" 2>&1 \
  || { tail -n 20 "$work/reset_bench.log"; fail "the reset bench stopped early, see $work/reset_bench.log"; }

grep -E '^(FAIL|trims:|samples:)' "$work/trim_bench.log" "$work/reset_bench.log"
python3 benches/logic/counts.py "$work/trim_bench.log" failures || exit 1
python3 benches/logic/counts.py "$work/reset_bench.log" unknown_outputs || exit 1
