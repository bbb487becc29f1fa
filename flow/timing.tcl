# Timing of the routed sequencer at one corner (ERDO_CORNER), run by flow/flow.sh through the flow's run target

set erdo_corner $::env(ERDO_CORNER)
define_corners $erdo_corner
foreach erdo_lib $::env([string toupper $erdo_corner]_LIB_FILES) {
  read_liberty -corner $erdo_corner $erdo_lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set erdo_report $::env(REPORTS_DIR)/6_erdo_timing_$erdo_corner.rpt
set erdo_file [open $erdo_report w]
close $erdo_file

# max: setup and recovery, min: hold and removal, then PD's recovery alone
foreach {erdo_section erdo_arguments} {
  max {-path_delay max}
  min {-path_delay min}
  recovery {-path_delay max -path_group asynchronous}
} {
  set erdo_file [open $erdo_report a]
  puts $erdo_file "erdo $erdo_section $erdo_corner"
  close $erdo_file
  report_checks {*}$erdo_arguments -format full_clock_expanded -digits 4 >> $erdo_report
}
