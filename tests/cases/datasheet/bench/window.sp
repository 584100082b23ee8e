window bench
.include ../ip/window.spice
xwin vctrl vmid en high low vdd 0 window
rload high 0 1meg
.end
