#!/usr/bin/env bash
set -euo pipefail
usage="usage: scripts/sim.sh [-c CONFIG] BENCH [CORNER]"
config=signoff/pocal.toml
if [ "${1:-}" = "-c" ]; then config=${2:?$usage}; shift 2; fi
bench=${1:?$usage}
corner=${2:-tt}
[ -f "$config" ] || { echo "sim: no configuration $config" >&2; exit 2; }
config=$(realpath "$config")
cd "$(dirname "$0")/.."

# kit and tools
kit=${PDK:-sky130A}
if [ -z "${PDK_ROOT:-}" ]; then
  echo "sim: PDK_ROOT is not set: point it at the folder that holds $kit" >&2; exit 2
fi
if [ ! -d "$PDK_ROOT/$kit/libs.tech" ]; then
  echo "sim: there is no kit '$kit' under PDK_ROOT=$PDK_ROOT" >&2; exit 2
fi
command -v signoff >/dev/null || { echo "sim: the signoff command is not installed" >&2; exit 2; }

# signoff empties the bench's run folder before it reads the corner, so a mistyped name
# would wipe a good run: both names are checked against the configuration first
known=$(python3 - "$config" <<'EOF'
import sys
import tomllib


def names(path):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    benches = [entry["name"] for entry in data.get("bench", [])]
    corners = [entry["name"] for entry in data.get("corner", [])]
    included = data.get("include", [])
    for child in [included] if isinstance(included, str) else included:
        more = names(child)
        benches += more[0]
        corners += more[1]
    return benches, corners


benches, corners = names(sys.argv[1])
print(" ".join(benches))
print(" ".join(corners))
EOF
)
benches=$(echo "$known" | sed -n 1p)
corners=$(echo "$known" | sed -n 2p)
if ! [[ " $benches " == *" $bench "* ]]; then
  echo "sim: $config has no bench $bench; it has: $benches" >&2; exit 2
fi
if ! [[ " $corners " == *" $corner "* ]]; then
  echo "sim: $config has no corner $corner; it has: $corners" >&2; exit 2
fi

# run
name=$(basename "$config" .toml)
rc=0
out=$(signoff sim "$config" "$bench" --corner "$corner" 2>&1) || rc=$?
if [ $rc -ne 0 ]; then
  echo "$out" >&2
  echo "sim: bench $bench at $corner failed (signoff sim exit $rc)" >&2
  exit $rc
fi
echo "$out"

# a bench that ran prints "BENCH CORNER: figures"; any run without a value is a failure
if echo "$out" | grep -qE "not measured|gave no value|exited with|ngspice: Error|SIGNOFF ERROR"; then
  echo "sim: bench $bench at $corner did not measure all its figures (see build/signoff/$name.sim.$bench/spec/$bench/$corner/)" >&2
  exit 1
fi
echo "$out" | grep -qE "^$bench $corner[^:]*: .*=" || { echo "sim: bench $bench at $corner printed no figure" >&2; exit 1; }
