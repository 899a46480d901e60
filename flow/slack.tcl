# Worst slack of the routed block at one corner
read_liberty $::env(SLACK_LIBERTY)
read_db $::env(SLACK_ODB)

# parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SLACK_RC_RULES)
write_spef $::env(SLACK_SPEF)
read_spef $::env(SLACK_SPEF)

set ::clock_tree_built 1
read_sdc $::env(SLACK_SDC)

# check_setup returns 0 when an endpoint is unconstrained or a clock is missing.
if {![check_setup -verbose]} {
    error "constraints leave part of the block untimed"
}

report_checks -path_delay max -group_path_count 5 -digits 3
report_checks -path_delay min -group_path_count 5 -digits 3

set corner $::env(SLACK_CORNER)
set out [open $::env(SLACK_FIGURES) w]
foreach {check side} {setup max hold min} {
    set slack [sta::worst_slack -$side]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        error "no finite $check slack at $corner: $slack"
    }
    puts $out [format "%s_slack_%s_ns = %.3f" $check $corner $slack]
}
close $out
