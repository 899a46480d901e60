#!/usr/bin/env bash
# Routes the test-mode sequencer with the stock OpenROAD flow on sky130hd and
# prints the detailed router's violation count and the worst setup and hold
# slack at the slow and the fast corner, each timed on its own.
# All output of the flow stays in $SIGNOFF_DIR, or in a temporary folder.
set -euo pipefail

flow=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
run=${SIGNOFF_DIR:-$(mktemp -d)}
work=$run/orfs
export TMPDIR=/tmp
export NUM_CORES=2

fail() {
    echo "flow: $*" >&2
    exit 1
}

orfs() {
    make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" "$@"
}

orfs_var() {
    orfs -s "print-$1" | sed -n "s/^$1: //p"
}

# place and route
rm -rf "$work"
mkdir -p "$work"
if ! orfs >"$run/flow.log" 2>&1; then
    tail -n 40 "$run/flow.log" >&2
    fail "the OpenROAD flow failed, its log is $run/flow.log"
fi
results=$(orfs_var RESULTS_DIR)
reports=$(orfs_var REPORTS_DIR)
logs=$(orfs_var LOG_DIR)

# route violations
# The report is empty for a clean route, so the count is held against the
# router's own last line as well.
drc=$reports/5_route_drc.rpt
[[ -f $drc ]] || fail "no route DRC report at $drc"
violations=$(grep -c '^[[:space:]]*violation type' "$drc" || true)
logged=$(grep -o 'Number of violations = [0-9]*' "$logs/5_2_route.log" | tail -n 1 | grep -o '[0-9]*$' || true)
[[ -n $logged ]] || fail "the router's log gives no violation count"
[[ $violations == "$logged" ]] || fail "$drc lists $violations violations, the router's log $logged"
echo "route_violations = $violations"

# slack at each corner
rules=$PDK_ROOT/sky130A/libs.tech/openlane
for corner in slow fast; do
    case $corner in
        slow) liberty=$(orfs_var SLOW_LIB_FILES) rc=max ;;
        fast) liberty=$(orfs_var FAST_LIB_FILES) rc=min ;;
    esac
    figures=$run/slack_$corner.txt
    rm -f "$figures"
    if ! SLACK_CORNER=$corner SLACK_LIBERTY=$liberty \
        SLACK_RC_RULES=$rules/rules.openrcx.sky130A.$rc.calibre \
        SLACK_ODB=$results/6_final.odb SLACK_SDC=$flow/anitrak_seq.sdc \
        SLACK_SPEF=$run/6_final_$corner.spef SLACK_FIGURES=$figures \
        openroad -no_init -exit "$flow/slack.tcl" >"$run/slack_$corner.log" 2>&1; then
        tail -n 40 "$run/slack_$corner.log" >&2
        fail "timing at the $corner corner failed, its log is $run/slack_$corner.log"
    fi
    [[ $(grep -c '_slack_.*_ns = -\?[0-9.]*$' "$figures") == 2 ]] || fail "$figures is incomplete"
    cat "$figures"
done
