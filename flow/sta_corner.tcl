# OpenSTA (in openroad) on the routed design at one Liberty corner, with a derate on every delay.
# env: LIB (one Liberty file), ODB (6_final.odb), SDC (6_final.sdc), SPEF (6_final.spef), DERATE (0.05)
# Prints "setup_ns = X" and "hold_ns = Y" (worst slack); exits 1 when a file is missing.
foreach v {LIB ODB SDC SPEF DERATE} {
  if {![info exists ::env($v)] || ($v ne "DERATE" && ![file readable $::env($v)])} {
    puts "sta_corner: missing $v"
    exit 1
  }
}
read_db $::env(ODB)
read_liberty $::env(LIB)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]
set d $::env(DERATE)
set_timing_derate -early [expr {1.0 - $d}]
set_timing_derate -late  [expr {1.0 + $d}]
puts "corner $::env(LIB) derate $d"
report_checks -path_delay max -group_path_count 1 -format end
report_checks -path_delay min -group_path_count 1 -format end
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
report_tns
report_tns -min
puts "instances = [llength [get_cells *]]"
puts "setup_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
exit 0
