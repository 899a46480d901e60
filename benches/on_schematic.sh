#!/usr/bin/env bash
# Runs a whole-circuit deck on the schematic netlists that signoff hands a command bench.
set -euo pipefail
deck=$1
here=$(cd "$(dirname "$deck")" && pwd)
name=$(basename "$deck")

# header and cells from signoff, project includes made absolute
{
  echo "* ${name%.sp} on the schematic netlists"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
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
