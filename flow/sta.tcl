# ==========================================================================
# sta.tcl  Worst slack of the routed controller at one corner
# ==========================================================================

# One Liberty at a time, so that no clock latency mixes the corners.
set results $::env(FLOW_RESULTS)

read_liberty $::env(FLOW_LIBERTY)
read_verilog [file join $results 6_final.v]
link_design millrace_ctrl

set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
read_spef [file join $results 6_final.spef]

# Paths
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 4
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Summary
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
