#!/usr/bin/env bash
# Stock OpenROAD flow on the wake-up qualifier

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
log=$work/flow.log

# Keep the caller's make options and variables out of the flow's own make
unset MAKEFLAGS MFLAGS MAKELEVEL

# Start from an empty folder, so that no stage of an older run is reused
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Run synthesis to the final report
echo "flow: xo_qual on sky130hd in $work" >&2
start=$(date +%s)
if ! make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" finish > "$log" 2>&1; then
  tail -n 40 "$log" >&2
  echo "flow: failed, see $log" >&2
  exit 1
fi
echo "flow: done in $(( $(date +%s) - start )) s, log in $log" >&2
