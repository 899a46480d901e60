#!/usr/bin/env bash
# Model bench: block simulations give the model's parameters, then the transistors and the model take the same tone.
set -euo pipefail
root=$(pwd)
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
iverilog=${IVERILOG:-/usr/local/bin/iverilog}
for tool in ngspice "$iverilog" vvp python3; do
  command -v "$tool" > /dev/null || { echo "missing tool: $tool"; exit 1; }
done

source "$root/benches/include/decks.sh"

# transistors' SFDR and then the step deck in the background, block runs in turn
build_deck benches/model/sfdr.sp sfdr
build_deck benches/model/dc.sp dc
build_deck benches/model/hold.sp hold
build_deck benches/model/pad.sp pad
build_deck benches/model/step.sp step
build_deck benches/settle.sp settle
build_deck benches/noise.sp noise
{ run_deck sfdr && run_deck step; } &
tone_job=$!
for name in dc hold pad settle noise; do
  run_deck "$name"
done
wait "$tone_job" || { echo "the transistors' tone run or the step run failed"; exit 1; }

# Parameters, then the model on the transistors' tone and clock. The transistors are silent in a
# transient, so the compared run has the model's noise off, and a second run with it is printed apart.
cd "$work"
export PYTHONPATH="$root${PYTHONPATH:+:$PYTHONPATH}"
python3 -m anitrak_measure model-params --out model_params.txt
{ cat model_params.txt; echo "noise_v = 0"; } > model_params_quiet.txt
tone=$(python3 -m anitrak_measure model-tone sfdr.txt)
"$iverilog" -g2012 -o model_tb.vvp "$root/model/anitrak_model.sv" "$root/benches/model/model_tb.sv"
for run in quiet noise; do
  params=model_params.txt
  [ "$run" = quiet ] && params=model_params_quiet.txt
  vvp -n model_tb.vvp +anitrak_params=$params +anitrak_seed=1 +out=model_held_$run.txt $tone > model_$run.log 2>&1 \
    || { cat model_$run.log; exit 1; }
done
python3 -m anitrak_measure model-sfdr sfdr.txt model_held_quiet.txt --noisy model_held_noise.txt --cycles 31 --skip 4
