qvco start-up, body forward bias and small-signal loop gain
.include ../ip/qvco_core.spice
.include ../ip/bank.spice
.include ../ip/qvco.spice

.param coil_q=11
.options method=trap

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vbp vbp_src 0 0.5
Rbp vbp_src vbp 1k
Vbb vbb_src 0 0
Rbb vbb_src vbb 1k
Ivco ibias 0 20u
Vctrl vctrl_src 0 0.85
Rctrl vctrl_src vctrl 1k

* ENABLE AT 1 NS, 0.5 NS EDGE
* The dc value serves the ac analyses, which need the cores on.
Ven en_src 0 dc {vdd} pulse(0 {vdd} 1n 500p 500p 1 2)
Ren en_src en 1k

* BANK CODE 32
Vhi hi_src 0 {vdd}
Rhi hi_src hi 1k
Vlo lo_src 0 0
Rlo lo_src lo 1k

* QVCO
xvco ti_p ti_n tq_p tq_n vctrl vbp vbb ibias en lo lo lo lo lo hi vdd 0 qvco
cw_ti_p ti_p 0 10f ; wire 100 um to the buffer
cw_ti_n ti_n 0 10f ; wire 100 um
cw_tq_p tq_p 0 10f ; wire 100 um
cw_tq_n tq_n 0 10f ; wire 100 um

* BUFFER INPUT LOADS
* Each buffer input is stood in for by its own kit capacitors: 30 fF into 50 fF (CML gate) and a
* share of the first inverter, about 25 fF a side.
xli_p1 ti_p gi_p sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87
xli_p2 gi_p 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xli_p3 ti_p 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xli_n1 ti_n gi_n sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87
xli_n2 gi_n 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xli_n3 ti_n 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xlq_p1 tq_p gq_p sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87
xlq_p2 gq_p 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xlq_p3 tq_p 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xlq_n1 tq_n gq_n sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87
xlq_n2 gq_n 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xlq_n3 tq_n 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

* START SEED
* A noiseless core never leaves its balance point, so a 0.4 fC kick, Q a quarter period
* behind I, stands in for noise. The ac source below is open in the transient.
Iki ti_n ti_p pulse(0 20u 2n 10p 10p 20p 1)
Ikq tq_n tq_p pulse(0 20u 2.0625n 10p 10p 20p 1)
Iac ti_n ti_p dc 0 ac 1

.control
set num_threads=1
tran 5p 50n

* START-UP AND AMPLITUDE
let vi = v(ti_p) - v(ti_n)
meas tran t_enable when v(en)=0.85 rise=1
meas tran tap_amp_v max vi from=44n to=50n
let vt = v(xvco.i_p) - v(xvco.i_n)
meas tran tank_amp_v max vt from=44n to=50n
let level = 0.9*tap_amp_v
meas tran t_start when vi=$&level rise=1
let startup_ns = (t_start - t_enable)*1e9
meas tran per_start trig vi val=0 rise=1 from=40n targ vi val=0 rise=13 from=40n
let freq_ghz = 12e-9/per_start
print startup_ns
print tap_amp_v
print tank_amp_v
print freq_ghz

* BODY FORWARD BIAS AND CURRENT
* Sources sit at vss, so the body voltage is the source-body forward bias.
meas tran bd_ip_max max v(xvco.xcore.bd_ip) from=2n to=50n
meas tran bd_in_max max v(xvco.xcore.bd_in) from=2n to=50n
meas tran bd_qp_max max v(xvco.xcore.bd_qp) from=2n to=50n
meas tran bd_qn_max max v(xvco.xcore.bd_qn) from=2n to=50n
let top_i = bd_ip_max + (bd_in_max - bd_ip_max)*(bd_in_max gt bd_ip_max)
let top_q = bd_qp_max + (bd_qn_max - bd_qp_max)*(bd_qn_max gt bd_qp_max)
let body_fwd_max_v = top_i + (top_q - top_i)*(top_q gt top_i)
meas tran i_vbb avg i(Vbb) from=44n to=50n
let body_dc_ua = -i_vbb*1e6/4
print body_fwd_max_v
print body_dc_ua

* SMALL-SIGNAL LOOP GAIN
* Conductance across the I taps at the oscillation frequency, cores on and off.
let fosc = freq_ghz*1e9
set fsim = $&fosc
ac lin 1 $fsim $fsim
let y_on = real(1/(v(ti_p) - v(ti_n)))
alter Ven dc = 0
ac lin 1 $fsim $fsim
let y_off = real(1/(v(ti_p) - v(ti_n)))
let loop_gain = 1 - ac1.y_on/y_off
print loop_gain
.endc
.end
