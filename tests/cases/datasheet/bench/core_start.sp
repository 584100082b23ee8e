core start bench
Xcore ti_p ti_n tq_p tq_n i_p i_n q_p q_n vctrl vbp vbb ibias en vdd 0 qvco_core
.end
