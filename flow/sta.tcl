# ============================================================================
# sta.tcl  Final timing of the controller at one Liberty
# ============================================================================

set results $::env(FLOW_RESULTS)

read_liberty $::env(FLOW_LIBERTY)
read_verilog $results/6_final.v
link_design pufref_tmctl
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_check_types -max_delay -min_delay -recovery -removal -min_pulse_width -violators
check_setup -verbose -no_clock -loops -generated_clocks
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
puts [format "setup_ns %.4f" [worst_slack -max]]
puts [format "hold_ns %.4f" [worst_slack -min]]
puts [format "electrical_violations %d" [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]]
puts [format "timed_endpoints %d" [sta::endpoint_count]]
