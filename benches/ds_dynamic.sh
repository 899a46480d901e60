#!/usr/bin/env bash
# THD, SNR and SINAD estimates from the sfdr deck's held record and the noise deck's estimate.
set -euo pipefail
root=$(pwd)
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"

# each deck unchanged, behind signoff's header and cells, with its includes made absolute
for name in sfdr noise; do
  {
    echo "* $name deck for the dynamic figures"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    tail -n +2 "$root/benches/$name.sp" | sed -E "s|^\.include +([^/ ][^ ]*)|.include $root/benches/\1|"
  } > "$work/$name.sp"
  if ! (cd "$work" && ngspice -b "$name.sp" > "$name.log" 2>&1); then
    echo "ngspice failed on $name"; tail -20 "$work/$name.log"; exit 1
  fi
  if grep -Eq '^(Error|ERROR)|Timestep too small|simulation\(s\) aborted|no such vector|Transient op' "$work/$name.log"; then
    echo "ngspice reported an error on $name"
    grep -E '^(Error|ERROR)|Timestep too small|simulation\(s\) aborted|no such vector|Transient op' "$work/$name.log"
    exit 1
  fi
done

cd "$work"
PYTHONPATH="$root${PYTHONPATH:+:$PYTHONPATH}" python3 -m anitrak_measure dynamic sfdr.txt \
  --noise-file noise.txt --cap-file cap.txt --cycles 31 --skip 4
