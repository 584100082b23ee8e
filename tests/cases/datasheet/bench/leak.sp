leak bench
.include ../ip/qvco.spice
xq tp tn
+ vctrl b0 b1 b2 b3 b4 b5 vdd 0 qvco ; the wrapper holds the drawn cells
.end
