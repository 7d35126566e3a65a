#!/usr/bin/env bash
# usage: flow/run.sh [WORK_DIR]   (default build/flow; NUM_CORES overrides nproc)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
cores=${NUM_CORES:-$(nproc)}

: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must point at the folder that holds sky130A}"

# Run make from the work folder, so that nothing a tool writes to its working folder lands in
# $FLOW_HOME.
mkdir -p "$work"
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="$cores" finish drc
