# Calibration power at the typical corner

# Load the routed design
read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# Annotate the calibration activity
read_vcd -scope $::env(FLOW_VCD_SCOPE) $::env(FLOW_VCD)
report_activity_annotation

# Report the power
report_power -digits 6
set total [lindex [sta::design_power [sta::cmd_scene]] 3]
puts "calibration_power_w = $total"
