#!/usr/bin/env bash
# cal_sar from RTL to a routed database in the stock ORFS flow, then timed at the slow and fast corners
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# ORFS skips steps whose results exist, so every run starts clean.
cd "$work"
rm -rf logs objects reports results

# A -j from an outer make would let ORFS run steps side by side, past the two cores.
unset MAKEFLAGS MFLAGS

orfs=(make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)
"${orfs[@]}" finish

for corner in slow fast; do
  TIMING_CORNER=$corner "${orfs[@]}" run RUN_SCRIPT="$root/flow/sta.tcl" RUN_LOG_NAME_STEM="timing_$corner"
done
