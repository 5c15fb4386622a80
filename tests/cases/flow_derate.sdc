###############################################################################
# Created by write_sdc
###############################################################################
current_design elvquad_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name ref_clk -period 2500.0000 [get_ports {ref_clk}]
set_propagated_clock [get_clocks {ref_clk}]
set_clock_groups -name group1 -asynchronous \
 -group [get_clocks {fb}]\
 -group [get_clocks {pre}]\
 -group [get_clocks {ref_clk}] -comment {}
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
