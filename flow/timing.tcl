# Slack, antennas and derate of the routed logic at the slow and fast corners
set results $::env(RESULTS)
set libs $::env(PLATFORM_DIR)/lib

define_corners slow fast
read_liberty -corner slow $libs/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $libs/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# paths behind the figures
foreach corner {slow fast} {
  puts "corner $corner:"
  report_checks -scenes $corner -path_delay max -format slack_only -digits 3
  report_checks -scenes $corner -path_delay min -format slack_only -digits 3
}
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3 > $::env(REPORTS)/setup.rpt
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3 > $::env(REPORTS)/hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $::env(REPORTS)/electrical.rpt

# figures
set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]
set antennas [check_antennas -report_file $::env(REPORTS)/antennas.rpt]
puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
puts "antenna_violations = $antennas"
