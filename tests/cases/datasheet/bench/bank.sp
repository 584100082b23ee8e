bank bench
.include ../ip/qvco.spice
xdut tp tn vctrl b0 b1 b2 b3 b4 b5 vdd 0 qvco
.end
