#!/usr/bin/env bash
set -euo pipefail
sch=$1; out=$2
cell=$(basename "$sch" .sch)
: "${PDK_ROOT:?PDK_ROOT is not set: point it at the folder that holds the kit}"
kit=${PDK:-sky130A}
rc=$PDK_ROOT/$kit/libs.tech/xschem/xschemrc
[ -f "$rc" ] || { echo "netlist: there is no kit '$kit' (no xschemrc) under PDK_ROOT=$PDK_ROOT" >&2; exit 2; }
mkdir -p "$out" "${HOME:-/tmp}/.xschem"
rm -f "$out/$cell.spice"
log=$(xschem -n -s -q -x --rcfile "$rc" --tcl 'set top_is_subckt 1; set undo_type memory' \
      -o "$out" "$sch" 2>&1) || { echo "$log" >&2; echo "netlist: xschem failed on $sch" >&2; exit 1; }
if echo "$log" | grep -qiE 'error|not found|cannot'; then
  echo "$log" >&2; echo "netlist: xschem reported a problem on $sch" >&2; exit 1
fi
grep -qi "^\.subckt $cell " "$out/$cell.spice" || { echo "netlist: $out/$cell.spice has no .subckt $cell" >&2; exit 1; }
# A symbol that xschem could not load leaves its instance out of the netlist silently;
# every C {...} line of the schematic that is a device must appear.
want=$(grep -cE '^C \{sky130_fd_pr/' "$sch" || true)
have=$(grep -cE '^X[A-Za-z0-9_]+ .*sky130_fd_pr__' "$out/$cell.spice" || true)
if [ "$want" != "$have" ]; then
  echo "netlist: $sch has $want kit devices but $out/$cell.spice has $have" >&2; exit 1
fi
