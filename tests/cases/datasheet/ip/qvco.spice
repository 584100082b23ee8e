.subckt qvco tp tn vctrl b0 b1 b2 b3 b4 b5 vdd vss
xcore tp tn vctrl vdd vss qvco_core
xbank tp tn b0 b1 b2 b3 b4 b5 vdd vss bank
.ends qvco
