# judge with the project's constraints rather than the copy that the flow wrote
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

set report [open $::env(REPORTS_DIR)/corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    set setup [sta::worst_slack -corner $corner -max]
    set hold [sta::worst_slack -corner $corner -min]
    puts $report [format "%s setup_ns %.4f hold_ns %.4f" $corner $setup $hold]
}
close $report

foreach corner $::env(CORNERS) {
    report_checks -corner $corner -path_delay min_max -format full_clock_expanded \
        > $::env(REPORTS_DIR)/corner_paths_$corner.rpt
}
