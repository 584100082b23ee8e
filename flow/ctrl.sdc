current_design ctrl

# CLOCKS
create_clock -name clk -period 16.0 [get_ports clk]

# div32 of the QVCO is 125 MHz in lock and reaches 135 MHz at the top of the ff range (4.32 GHz).
create_clock -name div_clk -period 7.2 [get_ports div_clk]

# Every crossing goes through a two-flop synchroniser or the Gray snapshot handshake. The level of
# div_clk that clk samples at a snapshot request is read two clk cycles later at the earliest.
set_clock_groups -asynchronous -group clk -group div_clk

# PORTS
set_input_delay 3.2 -clock clk [all_inputs -no_clocks]
set_output_delay 3.2 -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# rst_n drives only the clear pins of the two reset synchronisers. Its release is asynchronous by
# design, and each synchroniser's output is timed as a recovery check in its own domain.
set_false_path -from [get_ports rst_n]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05
