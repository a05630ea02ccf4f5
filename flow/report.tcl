# ----------------------------------------------------------------------------
# report.tcl  slack and power of the routed chopper clock logic
# ----------------------------------------------------------------------------
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

foreach corner $::env(CORNERS) {
    puts "section $corner setup"
    report_checks -scenes $corner -path_delay max -format slack_only
    puts "section $corner hold"
    report_checks -scenes $corner -path_delay min -format slack_only
    puts "section $corner power"
    report_power -scene $corner
}
puts "section end"
