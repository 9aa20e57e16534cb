foreach name {CORNER_LIB CORNER_RCX FINAL_ODB FLOW_SDC CORNER_OUT} {
  if { ![info exists ::env($name)] || ![file readable $::env($name)] } {
    puts "corner_sta: $name missing or unreadable"
    exit 1
  }
}
set out $::env(CORNER_OUT)

read_db $::env(FINAL_ODB)
read_liberty $::env(CORNER_LIB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# the kit's calibre rules, as signoff extracts them
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CORNER_RCX)
write_spef $out/corner.spef
read_spef $out/corner.spef

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4 > $out/setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4 > $out/hold.rpt
report_check_types -violators > $out/violators.rpt

set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
foreach {name value} [list setup $setup hold $hold] {
  if { ![string is double -strict $value] || abs($value) > 1e6 } {
    puts "corner_sta: no constrained $name path (worst slack $value)"
    exit 1
  }
}
puts [format "corner_setup_ns = %.4f" [sta::time_sta_ui $setup]]
puts [format "corner_hold_ns = %.4f" [sta::time_sta_ui $hold]]
