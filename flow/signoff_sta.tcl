# Sign-off timing of the routed controller at one corner

source $::env(FLOW_PLATFORM)/liberty_suppressions.tcl
foreach library $::env(FLOW_LIBERTY) {
  read_liberty $library
}
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

puts "corner $::env(FLOW_CORNER)"
report_units
report_worst_slack -max -digits 2
report_worst_slack -min -digits 2
report_power -digits 4
report_cell_usage
