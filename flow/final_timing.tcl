read_db $::env(FINAL_ODB)
foreach library $::env(CORNER_LIBS) {
  read_liberty $library
}
read_sdc $::env(SDC_PATH)

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set_propagated_clock [all_clocks]

# DERATE
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# REPORTS
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
check_antennas

# POWER
# At the SDC's clock, with every data input toggling once in ten cycles. That is far busier
# than a sequencer that waits between samples, so the figure is an upper estimate.
set_power_activity -input -activity 0.1 -duty 0.5
report_power -digits 6
