# POWER FROM SWITCHING ACTIVITY
# The routed controller with its parasitics at the kit's typical library, the
# clock of the SDC, and the activity of a converting run of the controller
# bench on the routed netlist (a VCD of the controller instance).
read_liberty $::env(FLOW_TYPICAL_LIB)
read_db $::env(FLOW_ODB)
read_spef $::env(FLOW_SPEF)

set ::clock_tree_built 1
source $::env(FLOW_SDC)

# ACTIVITY
# Every pin's activity must come from the VCD; the bench counts the sources
# from read_vcd's own line and the annotation report.
puts "== annotation"
read_vcd -scope $::env(FLOW_VCD_SCOPE) $::env(FLOW_VCD)
report_activity_annotation

# REPORT
puts "== power"
report_power -digits 6

puts "== end"
