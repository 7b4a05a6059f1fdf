# Power of the routed logic at the typical corner, with the activity of the tone record
set results $::env(RESULTS)

read_liberty $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

read_vcd -scope flow_activity/dut $::env(VCD)
report_activity_annotation
report_power -digits 6
