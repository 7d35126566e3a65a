#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
corner=${1:-tt}
make -s all
scripts/sim.sh chain "$corner"
scripts/sim.sh eff "$corner"
run=build/signoff/pocal.sim.chain/spec/chain/$corner
python3 scripts/plot_chain.py "$run/chain_vout.txt" "$run/chain_vstore.txt" "build/chain_$corner.png"
