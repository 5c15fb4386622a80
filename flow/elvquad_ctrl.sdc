# elvquad_ctrl constraints for the asap7 flow, in ps and fF as that platform reads them

current_design elvquad_ctrl

# Every clock at its fastest: the reference at 400 MHz, fb at a quarter of clk0 (1.6 GHz) and pre at the
# ring's 6.4 GHz over 16
create_clock -name ref_clk -period 2500 [get_ports ref_clk]
create_clock -name fb -period 2500 [get_ports fb]
create_clock -name pre -period 2500 [get_ports pre]

# The counts cross between these clocks as registered Gray codes, and every other crossing goes through a
# two-flop synchroniser, so no path between them is timed
set_clock_groups -asynchronous -group ref_clk -group fb -group pre

# Register interface and loop controls on the reference clock, a fifth of its period outside
set io_delay 500
set_input_delay $io_delay -clock ref_clk [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_output_delay $io_delay -clock ref_clk [all_outputs]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 2 [all_outputs]

# The ring taps are sampled by fb's synchronisers, and rst_n is asserted at any time and released through
# a synchroniser on each clock, so neither has a timed path
set_false_path -from [get_ports {ring ring90 rst_n}]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
