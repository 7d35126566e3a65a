#!/usr/bin/env bash
# The main job: the whole POCAL chain at one corner (tt unless named) from the beam model.
# Builds the netlists and the trim logic, runs the chain bench (trim, then 22 ms of beam
# drive into the 1.6 V store with a 20 uA load) and the rectifier's efficiency bench, prints
# VOUT, the store voltage and the efficiency, and draws VOUT and VSTORE against time into
# build/chain_CORNER.png.
set -euo pipefail
cd "$(dirname "$0")/.."
corner=${1:-tt}
make -s all
scripts/sim.sh chain "$corner"
scripts/sim.sh eff "$corner"
run=build/signoff/pocal.sim.chain/spec/chain/$corner
python3 scripts/plot_chain.py "$run/chain_vout.txt" "$run/chain_vstore.txt" "build/chain_$corner.png"
