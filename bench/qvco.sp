qvco quadrature error with its output buffers and samplers
.include ../ip/qvco_core.spice
.include ../ip/bank.spice
.include ../ip/qvco.spice
.include ../ip/outbuf.spice
.include ../ip/sspd.spice
.include ../ip/sspump.spice
.include ../ip/divider.spice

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
Ipi ibias_pi 0 20u
Ipq ibias_pq 0 20u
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
* A 125 MHz sine squared up by three inverters, as the reference path squares
* up its input. The samplers track while smp is high and hold from its falling
* edge. A pulse source puts breakpoints on every edge, and under mismatch trap
* integration stopped at them in some samples, so the edges here are made by
* devices.
Vsmp smp_src 0 sin({vdd/2} {vdd/2} 125meg)
Rsmp smp_src smp_in 200
xsq1n smp_a smp_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsq1p smp_a smp_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsq2n smp_b smp_a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsq2p smp_b smp_a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsq3n smp smp_b 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; about 50 ps into both samplers
xsq3p smp smp_b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
cw_smp smp 0 10f ; wire 100 um to both samplers

* QVCO AND ITS LOADS
* The outputs carry the loads that they have in the IP: the other buffer's
* flop, and the divider on i with its disabled dummy on q.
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
xdiv i en div4 div32 vdd 0 divider
xdivq q 0 div4q div32q vdd 0 divider
cw_div4 div4 0 10f
cw_div32 div32 0 20f
xsmp_i cml_ip cml_in smp hold_ip hold_in vdd 0 sspd
xsmp_q cml_qp cml_qn smp hold_qp hold_qn vdd 0 sspd

* SAMPLER LOADS
* Disabled pumps, so that each hold node carries its pump's input gates.
xpump_i hold_ip hold_in lo lo ibias_pi vctrl vdd 0 sspump
xpump_q hold_qp hold_qn lo lo ibias_pq vctrl vdd 0 sspump

* START
* The run starts from the operating point with each tank and tap held at its
* common mode in oscillation and each buffer's gain control near its settled
* level, so the slow bias nodes start close to where they end. The values are
* those of tt. Differential current pulses, Q a quarter period after I, then
* start the cores in the right sequence.
.ic v(xvco.i_p)=0.516 v(xvco.i_n)=0.516 v(xvco.q_p)=0.516 v(xvco.q_n)=0.516
.ic v(ti_p)=0.516 v(ti_n)=0.516 v(tq_p)=0.516 v(tq_n)=0.516
.ic v(xbuf_i.vg)=1.4 v(xbuf_q.vg)=1.4
Iki ti_n ti_p pulse(0 2m 20p 10p 10p 20p 1)
Ikq tq_n tq_p pulse(0 2m 82.5p 10p 10p 20p 1)

.control
set num_threads=1
* 10 ps steps slow both tanks alike, so the phase between them holds. Over
* the 16 samples at tt the tanks moved by at most 0.06 deg and the outputs by
* at most 0.31 deg against 5 ps steps.
tran 10p 27.7n

* I/Q ERROR AT THE TANKS
* Mean delay from each rising I crossing to the next rising Q crossing over five cycles. The
* tanks are used because the taps carry a small DC offset from device mismatch, which the
* buffers' input coupling removes.
let vi = v(xvco.i_p) - v(xvco.i_n)
let vq = v(xvco.q_p) - v(xvco.q_n)
meas tran ti1 when vi=0 rise=1 from=26n
meas tran ti2 when vi=0 rise=2 from=26n
meas tran ti3 when vi=0 rise=3 from=26n
meas tran ti4 when vi=0 rise=4 from=26n
meas tran ti5 when vi=0 rise=5 from=26n
meas tran ti6 when vi=0 rise=6 from=26n
meas tran tq1 when vq=0 rise=1 from=$&ti1
meas tran tq2 when vq=0 rise=1 from=$&ti2
meas tran tq3 when vq=0 rise=1 from=$&ti3
meas tran tq4 when vq=0 rise=1 from=$&ti4
meas tran tq5 when vq=0 rise=1 from=$&ti5
let period = (ti6 - ti1)/5
let delay = (tq1 + tq2 + tq3 + tq4 + tq5 - ti1 - ti2 - ti3 - ti4 - ti5)/5
let error = 360*delay/period - 90
let iq_error_deg = error - 360*(error gt 180)
let freq_ghz = 1e-9/period
print iq_error_deg
print freq_ghz

* I/Q ERROR AT THE TAPS
* The buffers' own input, the same five cycles.
let vti = v(ti_p) - v(ti_n)
let vtq = v(tq_p) - v(tq_n)
meas tran tti1 when vti=0 rise=1 from=26n
meas tran tti2 when vti=0 rise=2 from=26n
meas tran tti3 when vti=0 rise=3 from=26n
meas tran tti4 when vti=0 rise=4 from=26n
meas tran tti5 when vti=0 rise=5 from=26n
meas tran ttq1 when vtq=0 rise=1 from=$&tti1
meas tran ttq2 when vtq=0 rise=1 from=$&tti2
meas tran ttq3 when vtq=0 rise=1 from=$&tti3
meas tran ttq4 when vtq=0 rise=1 from=$&tti4
meas tran ttq5 when vtq=0 rise=1 from=$&tti5
let tap_delay = (ttq1 + ttq2 + ttq3 + ttq4 + ttq5 - tti1 - tti2 - tti3 - tti4 - tti5)/5
let tap_error = 360*tap_delay/period - 90
let iq_error_tap_deg = tap_error - 360*(tap_error gt 180)
print iq_error_tap_deg

* I/Q ERROR AT THE BUFFER OUTPUTS
* The same five cycles, from rising i to the next rising q at vdd/2.
meas tran vdd_avg avg v(vdd) from=26n to=27.7n
let half = vdd_avg/2
meas tran oi1 when v(i)=$&half rise=1 from=26n
meas tran oi2 when v(i)=$&half rise=2 from=26n
meas tran oi3 when v(i)=$&half rise=3 from=26n
meas tran oi4 when v(i)=$&half rise=4 from=26n
meas tran oi5 when v(i)=$&half rise=5 from=26n
meas tran oi6 when v(i)=$&half rise=6 from=26n
meas tran oq1 when v(q)=$&half rise=1 from=$&oi1
meas tran oq2 when v(q)=$&half rise=1 from=$&oi2
meas tran oq3 when v(q)=$&half rise=1 from=$&oi3
meas tran oq4 when v(q)=$&half rise=1 from=$&oi4
meas tran oq5 when v(q)=$&half rise=1 from=$&oi5
let out_period = (oi6 - oi1)/5
let out_delay = (oq1 + oq2 + oq3 + oq4 + oq5 - oi1 - oi2 - oi3 - oi4 - oi5)/5
let out_error = 360*out_delay/out_period - 90
let iq_error_out_deg = out_error - 360*(out_error gt 180)
print iq_error_out_deg
.endc
.end
