###############################################################################
# Created by write_sdc
###############################################################################
current_design ctrl
create_clock -name clk -period 16.0000 [get_ports {clk}]
set_clock_groups -name group1 -asynchronous \
 -group [get_clocks {clk}]\
 -group [get_clocks {div_clk}]
set_timing_derate -early -cell_delay 0.9500
set_timing_derate -late -cell_delay 1.0500
