create_clock -name ref_clk -period 2500.0000 [get_ports {ref_clk}]
set_timing_derate -cell_delay -early 0.9500
set_timing_derate -cell_delay -late 1.0500
