# ============================================================================
# pufref_tmctl.sdc  Controller timing, tm_sck at 10 MHz
# ============================================================================

current_design pufref_tmctl

# ----------------------------------------------------------------------------
# Tester clock
# ----------------------------------------------------------------------------
set clock_period 100.0

create_clock -name tm_sck -period $clock_period [get_ports tm_sck]
set_clock_uncertainty -setup 0.5 [get_clocks tm_sck]
set_clock_uncertainty -hold  0.1 [get_clocks tm_sck]

# ----------------------------------------------------------------------------
# Tester inputs
# ----------------------------------------------------------------------------
# tm_sdi changes, and tm_rst_n is released, while tm_sck is low, so both are
# timed from the falling edge. The assertion of tm_rst_n is asynchronous and
# needs no timing.
set tester_skew 10.0

set_input_delay -clock tm_sck -clock_fall -max $tester_skew [get_ports {tm_sdi tm_rst_n}]
set_input_delay -clock tm_sck -clock_fall -min 0.0          [get_ports {tm_sdi tm_rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {tm_sck tm_sdi tm_rst_n}]

# ----------------------------------------------------------------------------
# Selects
# ----------------------------------------------------------------------------
# The selects drive the level shifters of the test multiplexer, which no
# clock samples, so they are false paths.
set_load 0.005 [get_ports {sel_vbe sel_vref sel_iref}]
set_false_path -to [get_ports {sel_vbe sel_vref sel_iref}]
