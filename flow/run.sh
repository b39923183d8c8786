#!/bin/bash
# trim_ctrl through the stock OpenROAD flow to a routed block, then its figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
design=sky130hd/trim_ctrl/base

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must hold sky130A}"

# Every run starts clean, because the flow's make rules do not see a change of
# config.mk or of the hook scripts.
rm -rf "$work"
mkdir -p "$work"

# The flow's make must not see the flags of a make that started this script.
# A short TMPDIR is set because yosys-abc can hang on a long one when TERM is
# unset, as it is in CI.
unset MAKEFLAGS MFLAGS MAKELEVEL
export TMPDIR=/tmp

flow_make() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 PYTHON_EXE=/usr/bin/python3 "$@" >> "$work/flow.log" 2>&1
}

if ! flow_make finish || ! flow_make drc; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
  exit 1
fi

python3 "$root/flow/figures.py" "$work/reports/$design" "$work/logs/$design"
