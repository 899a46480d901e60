#!/usr/bin/env bash
# THD, SNR and SINAD estimates from the sfdr deck's held record and the noise deck's estimate.
set -euo pipefail
root=$(pwd)
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"

source "$root/benches/include/decks.sh"

# each deck unchanged
for name in sfdr noise; do
  build_deck "$root/benches/$name.sp" "$name"
  run_deck "$name" || exit 1
done

cd "$work"
PYTHONPATH="$root${PYTHONPATH:+:$PYTHONPATH}" python3 -m anitrak_measure dynamic sfdr.txt \
  --noise-file noise.txt --cap-file cap.txt --cycles 31 --skip 4
