runner test deck
.include ../../../ip/sspd.spice
.include ../../../ip/qvco.spice
.param vctrl_v=0.85
.param other=2
Vc vctrl 0 {vctrl_v}
xb a 0 0 vdd vdd y sky130_fd_sc_hd__buf_2
.end
