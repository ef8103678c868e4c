# Power of the routed logic at the typical corner, with the activity of one workload
read_liberty $::env(TYPICAL_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
read_vcd -scope activity_tb/dut $::env(ACTIVITY_VCD)

set report $::env(POWER_REPORT)
report_activity_annotation > $report
report_power >> $report
