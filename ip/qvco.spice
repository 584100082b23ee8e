.subckt qvco ti_p ti_n tq_p tq_n vctrl vbp vbb ibias en b0 b1 b2 b3 b4 b5 vdd vss

xcore ti_p ti_n tq_p tq_n i_p i_n q_p q_n vctrl vbp vbb ibias en vdd vss qvco_core

* BANKS
xbank_i i_p i_n b0 b1 b2 b3 b4 b5 vdd vss bank
xbank_q q_p q_n b0 b1 b2 b3 b4 b5 vdd vss bank

* COILS
* Pi model of the 1.4 nH differential coil. The series loss is set by coil_q at
* 4 GHz and split over both ends, and each end has its pad capacitance to the
* substrate through the substrate resistance.
li i_p1 i_n1 1.4n
rli_p i_p i_p1 {3.14159265*4e9*1.4e-9/coil_q}
rli_n i_n i_n1 {3.14159265*4e9*1.4e-9/coil_q}
cli_p i_p si_p 40f
cli_n i_n si_n 40f
rsi_p si_p vss 50
rsi_n si_n vss 50

lq q_p1 q_n1 1.4n
rlq_p q_p q_p1 {3.14159265*4e9*1.4e-9/coil_q}
rlq_n q_n q_n1 {3.14159265*4e9*1.4e-9/coil_q}
clq_p q_p sq_p 40f
clq_n q_n sq_n 40f
rsq_p sq_p vss 50
rsq_n sq_n vss 50

* WIRING
cw_i_p i_p vss 15f ; wire 150 um, coil and bank feed
cw_i_n i_n vss 15f ; wire 150 um
cw_q_p q_p vss 15f ; wire 150 um
cw_q_n q_n vss 15f ; wire 150 um

.ends qvco
