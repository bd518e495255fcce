#!/usr/bin/env bash
# Stock OpenROAD flow on gisod_seq (sky130hd, 50 MHz, slow and fast corners) into build/flow
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
export GISOD_ROOT=$PWD
work=$PWD/build/flow

# The flow's own lvs target fails as installed, so only finish and drc are made
rm -rf "$work"
mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$GISOD_ROOT/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=1 finish drc > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; exit 1; }
echo "flow done: $work/reports/sky130hd/gisod_seq/base"
