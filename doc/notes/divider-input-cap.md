# Divider clk load differs with en

The Q-side dummy divider is a disabled copy, so its clk load must match the running one. In a scratch run of the divider_speed stimulus at tt the clk pin took 7.67 fF enabled and 6.89 fF disabled. The NAND that gates clk has its output swinging when enabled and stuck high when disabled, so only the running divider pays the Miller charge of its clk devices.

We added xgcomp, an NMOS gate on clk with source and drain on en. It forms a channel only while en is low and supplies the missing charge. divider_speed now reads clk_cap_ff against clk_cap_off_ff as 8.146 and 8.145 fF at tt, 8.063 and 8.165 fF at ss, and 8.271 and 8.218 fF at ff.
