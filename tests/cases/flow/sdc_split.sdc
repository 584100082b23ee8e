###############################################################################
# Created by write_sdc
###############################################################################
current_design ctrl
create_clock -name clk -period 16.0000 [get_ports {clk}]
set_clock_groups -name group1 -asynchronous \
 -group [get_clocks {clk}]\
 -group [get_clocks {div_clk}]
set_timing_derate -early 0.9700
set_timing_derate -late -clock 1.0800
set_timing_derate -late -data 1.0500
