#!/usr/bin/env bash
# Trim logic through the stock OpenROAD flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

: "${FLOW_HOME:?set FLOW_HOME to the flow folder of OpenROAD-flow-scripts}"
threads=${FLOW_THREADS:-2}
work=$root/build/flow

# Yosys's abc hangs under a long TMPDIR
export TMPDIR=/tmp

# Run every stage from a clean folder
echo "flow: pocket_tick_trim on ihp-sg13g2, $threads threads, products in build/flow"
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$threads" finish \
  > "$work/make.log" 2>&1 || { tail -n 30 "$work/make.log" >&2; echo "flow: make failed, log in build/flow/make.log" >&2; exit 1; }
echo "flow: finished in $(( $(date +%s) - start )) s"
