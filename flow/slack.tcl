# Worst slacks of the routed trim_fsm at each Liberty corner, with the SDC's derates
read_db $::env(RESULTS_DIR)/6_final.odb
define_corners slow fast
foreach corner {slow fast} {
    read_liberty -corner $corner $::env([string toupper $corner]_LIB_FILES)
}
read_spef $::env(RESULTS_DIR)/6_final.spef
set ::clock_tree_built 1
source $::env(BAYSONDE_SDC)
set_propagated_clock [all_clocks]
check_setup -verbose

# one line a corner and check, in ns
set handle [open $::env(REPORTS_DIR)/slack.rpt w]
foreach corner {slow fast} {
    foreach {check side} {setup max hold min} {
        puts $handle [format "%s %s %.4f" $corner $check [worst_slack -$side -corner $corner]]
    }
}
close $handle

# the worst paths, for reading
foreach corner {slow fast} {
    foreach side {max min} {
        report_checks -path_delay $side -corner $corner -format full_clock_expanded >> $::env(REPORTS_DIR)/slack_paths.rpt
    }
}
