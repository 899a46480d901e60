#!/usr/bin/env bash
# Sequencer benches: seq_tb in Icarus and Verilator, reset_tb in Icarus
set -euo pipefail

# Icarus 13 and Verilator 5.046; the Debian builds in /usr/bin are older
IVERILOG=/usr/local/bin/iverilog
VVP=/usr/local/bin/vvp
VERILATOR=/usr/local/bin/verilator
# Icarus spends a few microseconds on each 20 ps step of the model, so seq_tb takes minutes there.
LIMIT_SECONDS=1200

die() {
    echo "seq: $*" >&2
    exit 1
}

[[ -f rtl/anitrak_seq.sv ]] || die "run from the project's root"
root=$(pwd)

if [[ -n ${SIGNOFF_DIR:-} ]]; then
    work=$SIGNOFF_DIR
    mkdir -p "$work"
else
    work=$(mktemp -d)
fi

background=
cleanup() {
    if [[ -n $background ]]; then kill "$background" 2> /dev/null || true; fi
    if [[ -z ${SIGNOFF_DIR:-} ]]; then rm -rf "$work"; fi
}
trap cleanup EXIT

for tool in "$IVERILOG" "$VVP" "$VERILATOR" timeout; do
    command -v "$tool" > /dev/null || die "missing tool: $tool"
done

seq_sources=("$root/rtl/anitrak_seq.sv" "$root/model/anitrak_model.sv" "$root/benches/seq/seq_tb.sv")
reset_sources=("$root/rtl/anitrak_seq.sv" "$root/benches/seq/reset_tb.sv")

# build LOG COMMAND...
build() {
    local log=$1
    shift
    if ! "$@" > "$log" 2>&1; then
        tail -n 30 "$log" >&2
        die "build failed, see $log"
    fi
}

# ended LOG STATUS: a crash, a time-out or any other non-zero exit fails
ended() {
    if (($2 != 0)); then
        tail -n 30 "$1" >&2
        die "exit status $2, see $1"
    fi
}

# simulate LOG COMMAND...
simulate() {
    local log=$1 status=0
    shift
    timeout "$LIMIT_SECONDS" "$@" > "$log" 2>&1 || status=$?
    ended "$log" "$status"
}

# figure LOG NAME: the value of the one line "NAME = N" in LOG
figure() {
    local values
    values=$(sed -n -E "s/^$2 = (.*)\$/\\1/p" "$1")
    [[ $values =~ ^[0-9]+$ ]] || die "$1 has no single line '$2 = N'"
    echo "$values"
}

# builds
build "$work/seq_icarus_build.log" "$IVERILOG" -g2012 -o "$work/seq_tb.vvp" "${seq_sources[@]}"
build "$work/reset_build.log" "$IVERILOG" -g2012 -o "$work/reset_tb.vvp" "${reset_sources[@]}"
build "$work/seq_verilator_build.log" "$VERILATOR" --binary --timing -j 2 --top-module seq_tb \
    --Mdir "$work/seq_verilator" -o seq_tb "${seq_sources[@]}"

# simulations, Icarus in the background and the rest beside it, two cores in all
timeout "$LIMIT_SECONDS" "$VVP" -n "$work/seq_tb.vvp" +anitrak_seed=1 > "$work/seq_icarus.log" 2>&1 &
background=$!
simulate "$work/seq_verilator.log" "$work/seq_verilator/seq_tb" +verilator+seed+1 +anitrak_seed=1
simulate "$work/reset.log" "$VVP" -n "$work/reset_tb.vvp"
status=0
wait "$background" || status=$?
background=
ended "$work/seq_icarus.log" "$status"

icarus=$(figure "$work/seq_icarus.log" failures)
verilator=$(figure "$work/seq_verilator.log" failures)
unknowns=$(figure "$work/reset.log" unknowns)

echo "failures_icarus = $icarus"
echo "failures_verilator = $verilator"
echo "reset_unknowns = $unknowns"
