#!/usr/bin/env bash
# Runs a whole-circuit deck on the schematic netlists that signoff hands a command bench.
set -euo pipefail
deck=$1
here=$(cd "$(dirname "$deck")" && pwd)
name=$(basename "$deck")

# Once a block is drawn, $SIGNOFF_NETLIST carries its extracted netlist, so each cell that it
# defines is taken from its schematic in spice/ instead.
root=$(cd "$here/.." && pwd)
cells=$(awk 'tolower($1) == ".subckt" {print $2}' "$SIGNOFF_NETLIST")
[ -n "$cells" ] || { echo "no subcircuit in $SIGNOFF_NETLIST"; exit 1; }

# header from signoff, schematic cells, project includes made absolute
{
  echo "* ${name%.sp} on the schematic netlists"
  echo ".include $SIGNOFF_HEADER"
  for cell in $cells; do
    [ -f "$root/spice/$cell.spice" ] || { echo "no schematic for $cell" >&2; exit 1; }
    echo ".include $root/spice/$cell.spice"
  done
  tail -n +2 "$deck" | sed -E "s|^\.include +([^/ ][^ ]*)|.include $here/\1|"
} > "$SIGNOFF_DIR/$name"

cd "$SIGNOFF_DIR"
if ! ngspice -b "$name" > "${name%.sp}.log" 2>&1; then
  cat "${name%.sp}.log"
  exit 1
fi
if grep -Eq '^(Error|ERROR)|Timestep too small|simulation\(s\) aborted|no such vector|Transient op' "${name%.sp}.log"; then
  grep -E '^(Error|ERROR)|Timestep too small|simulation\(s\) aborted|no such vector|Transient op' "${name%.sp}.log"
  exit 1
fi
