read_db $::env(RESULTS_DIR)/6_final.odb

define_corners slow fast
foreach corner {slow fast} {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}

read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
# the flow extracts one set of parasitics, which both corners share
read_spef $::env(RESULTS_DIR)/6_final.spef

foreach corner {slow fast} {
    report_checks -path_delay min_max -scenes $corner -format full_clock_expanded \
        > $::env(REPORTS_DIR)/corner_$corner.rpt
    puts "setup_slack_${corner}_ns = [format %.4f [sta::worst_slack -scene $corner -max]]"
    puts "hold_slack_${corner}_ns = [format %.4f [sta::worst_slack -scene $corner -min]]"
}
