#!/usr/bin/env bash
# Runs one POCAL bench at one corner through the sign-off command's simulator and prints
# its figures; fails (non-zero) when the kit is missing, the bench or corner is unknown,
# or the simulation leaves any of the bench's figures unmeasured.
# Usage: scripts/sim.sh [-c CONFIG] BENCH [CORNER]     (CORNER defaults to tt)
set -euo pipefail
config=signoff/pocal.toml
if [ "${1:-}" = "-c" ]; then config=$2; shift 2; fi
bench=${1:?usage: scripts/sim.sh [-c CONFIG] BENCH [CORNER]}
corner=${2:-tt}
kit=${PDK:-sky130A}
if [ -z "${PDK_ROOT:-}" ]; then
  echo "sim: PDK_ROOT is not set: point it at the folder that holds $kit" >&2; exit 2
fi
if [ ! -d "$PDK_ROOT/$kit/libs.tech" ]; then
  echo "sim: there is no kit '$kit' under PDK_ROOT=$PDK_ROOT" >&2; exit 2
fi
command -v signoff >/dev/null || { echo "sim: the signoff command is not installed" >&2; exit 2; }
[ -f "$config" ] || { echo "sim: no configuration $config" >&2; exit 2; }
name=$(basename "$config" .toml)
rc=0
out=$(signoff sim "$config" "$bench" --corner "$corner" 2>&1) || rc=$?
if [ $rc -ne 0 ]; then
  echo "$out" >&2
  echo "sim: bench $bench at $corner failed (signoff sim exit $rc)" >&2
  exit $rc
fi
echo "$out"
# A bench that ran prints "BENCH CORNER: figures"; any run without a value is a failure.
if echo "$out" | grep -qE "not measured|gave no value|ngspice: Error|SIGNOFF ERROR"; then
  echo "sim: bench $bench at $corner did not measure all its figures (see build/signoff/$name.sim.$bench/spec/$bench/$corner/run.log)" >&2
  exit 1
fi
echo "$out" | grep -qE "^$bench $corner[^:]*: .*=" || { echo "sim: bench $bench at $corner printed no figure" >&2; exit 1; }
