qvco sequence reached from a lagging and from a leading start
.include ../ip/qvco_core.spice
.include ../ip/bank.spice
.include ../ip/qvco.spice
.include ../ip/outbuf.spice
.include ../ip/sspd.spice

.param kick_i=20p kick_q=82.5p
.options method=trap

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vbp vbp_src 0 0.5
Rbp vbp_src vbp 1k
Vbb vbb_src 0 0
Rbb vbb_src vbb 1k
Ivco ibias 0 20u
Ioi ibias_oi 0 20u
Ioq ibias_oq 0 20u
Vref vref 0 {vdd-0.4}
Ven en_src 0 {vdd}
Ren en_src en 1k
Vctrl vctrl_src 0 0.85
Rctrl vctrl_src vctrl 1k

* BANK CODE 32
Vhi hi_src 0 {vdd}
Rhi hi_src hi 1k
Vlo lo_src 0 0
Rlo lo_src lo 1k

* SAMPLING CLOCK
* Held high, so that both samplers track and load the CML outputs all the time.
Vsmp smp_src 0 {vdd}
Rsmp smp_src smp 200

* QVCO AND ITS LOADS
xvco ti_p ti_n tq_p tq_n vctrl vbp vbb ibias en lo lo lo lo lo hi vdd 0 qvco
cw_ti_p ti_p 0 10f ; wire 100 um to the buffer
cw_ti_n ti_n 0 10f ; wire 100 um
cw_tq_p tq_p 0 10f ; wire 100 um
cw_tq_n tq_n 0 10f ; wire 100 um

xbuf_i ti_p ti_n i ib cml_ip cml_in q seq_dummy en ibias_oi vref vdd 0 outbuf
xbuf_q tq_p tq_n q qb cml_qp cml_qn i seq_ok en ibias_oq vref vdd 0 outbuf
Cl_i i 0 100f
Cl_ib ib 0 100f
Cl_q q 0 100f
Cl_qb qb 0 100f
xsmp_i cml_ip cml_in smp hold_ip hold_in vdd 0 sspd
xsmp_q cml_qp cml_qn smp hold_qp hold_qn vdd 0 sspd

* START KICK
* The core kicked second starts a quarter period behind the other.
Iki ti_n ti_p pulse(0 2m {kick_i} 10p 10p 20p 1)
Ikq tq_n tq_p pulse(0 2m {kick_q} 10p 10p 20p 1)

.control
set num_threads=1

* START WITH Q LAGGING
tran 5p 56.0025n
let vi = v(xvco.i_p) - v(xvco.i_n)
let vq = v(xvco.q_p) - v(xvco.q_n)
meas tran lag_ti1 when vi=0 rise=1 from=50n
meas tran lag_ti2 when vi=0 rise=2 from=50n
meas tran lag_ti3 when vi=0 rise=3 from=50n
meas tran lag_ti4 when vi=0 rise=4 from=50n
meas tran lag_tq1 when vq=0 rise=1 from=$&lag_ti1
meas tran lag_tq2 when vq=0 rise=1 from=$&lag_ti2
meas tran lag_tq3 when vq=0 rise=1 from=$&lag_ti3
meas tran lag_seq avg v(seq_ok) from=50n to=56n
meas tran lag_vdd avg v(vdd) from=50n to=56n
let period = (lag_ti4 - lag_ti1)/3
let error = 360*(lag_tq1 + lag_tq2 + lag_tq3 - lag_ti1 - lag_ti2 - lag_ti3)/3/period - 90
let seq_from_lag_deg = error - 360*(error gt 180)
let seq_ok_from_lag = lag_seq/lag_vdd gt 0.5
print seq_from_lag_deg
print seq_ok_from_lag

* START WITH Q LEADING
alterparam kick_i=82.5p
alterparam kick_q=20p
reset
tran 5p 56.0025n
let vi = v(xvco.i_p) - v(xvco.i_n)
let vq = v(xvco.q_p) - v(xvco.q_n)
meas tran lead_ti1 when vi=0 rise=1 from=50n
meas tran lead_ti2 when vi=0 rise=2 from=50n
meas tran lead_ti3 when vi=0 rise=3 from=50n
meas tran lead_ti4 when vi=0 rise=4 from=50n
meas tran lead_tq1 when vq=0 rise=1 from=$&lead_ti1
meas tran lead_tq2 when vq=0 rise=1 from=$&lead_ti2
meas tran lead_tq3 when vq=0 rise=1 from=$&lead_ti3
meas tran lead_seq avg v(seq_ok) from=50n to=56n
meas tran lead_vdd avg v(vdd) from=50n to=56n
let period = (lead_ti4 - lead_ti1)/3
let error = 360*(lead_tq1 + lead_tq2 + lead_tq3 - lead_ti1 - lead_ti2 - lead_ti3)/3/period - 90
let seq_from_lead_deg = error - 360*(error gt 180)
let seq_ok_from_lead = lead_seq/lead_vdd gt 0.5
print seq_from_lead_deg
print seq_ok_from_lead
.endc
.end
