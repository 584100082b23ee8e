boxqlock QVCO fit inside the loop, pumps disabled
.include ../ip/qvco_core.spice
.include ../ip/bank.spice
.include ../ip/outbuf.spice
.include ../ip/divider.spice
.include ../ip/refpath.spice
.include ../ip/sspd.spice
.include ../ip/sspump.spice
.include ../ip/loopfilter.spice
.include ../ip/fll.spice
.include ../ip/bias.spice
.include ../ip/qvco.spice
.include ../ip/boxqlock.spice

* vctrl is preset on the filter's own capacitors and floats with the pumps
* attached, so the QVCO sees exactly the node and loads of the locked loop.
.param vfit=0.85
.param code=32
.param tank_mid=0.81
.param tap_mid=0.36
.param kick_ma=10
.param tref=4.1n
.param window=13n
.param tstop=16.7n

* SUPPLY
vdd vdd 0 {vdd}

* REFERENCE
vref_src ref_src 0 pulse(0 {vdd} {tref} 50p 50p {4n-50p} 8n)
rref ref_src ref 200

* CONTROL LEVELS
* The logic holds these still during the run, so each is a level through 1 kohm.
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit5={floor(code/32)-2*floor(code/64)}
vb0 b0_src 0 {bit0*vdd}
vb1 b1_src 0 {bit1*vdd}
vb2 b2_src 0 {bit2*vdd}
vb3 b3_src 0 {bit3*vdd}
vb4 b4_src 0 {bit4*vdd}
vb5 b5_src 0 {bit5*vdd}
rb0 b0_src b0 1k
rb1 b1_src b1 1k
rb2 b2_src b2 1k
rb3 b3_src b3 1k
rb4 b4_src b4 1k
rb5 b5_src b5 1k
von on_src 0 {vdd}
voff off_src 0 0
ron_bias on_src bias_en 1k
ron_vco on_src vco_en 1k
ron_div on_src div_en 1k
ron_ss on_src ss_en 1k
roff_pump off_src pump_en 1k
roff_fll off_src fll_en 1k
roff_clear off_src fll_clear 1k
roff_preset off_src preset 1k

* IP
xtop ref i ib q qb b0 b1 b2 b3 b4 b5 bias_en vco_en div_en ss_en pump_en fll_en fll_clear preset
+ up_seen dn_seen seq_ok vctrl_high vctrl_low div32 clk vctrl vdd 0 boxqlock

* OUTPUT LOADS
cl_i i 0 100f
cl_ib ib 0 100f
cl_q q 0 100f
cl_qb qb 0 100f

* START
* vctrl and C1 start at the fit voltage, the tanks and taps of both cores at
* their running means. A charge kick across each pair of taps, Q after I,
* starts both cores near full swing in the Q-lags-I sequence. Pulling the tank
* apart with .ic instead charged the class-C gates' coupling capacitors
* unequally, and at ss their 50 ns recovery held the I taps 0.7 V apart.
.ic v(xtop.xlf.nz)={vfit} v(vctrl)={vfit}
.ic v(xtop.xqvco.i_p)={tank_mid} v(xtop.xqvco.i_n)={tank_mid} v(xtop.xqvco.q_p)={tank_mid} v(xtop.xqvco.q_n)={tank_mid}
.ic v(xtop.ti_p)={tap_mid} v(xtop.ti_n)={tap_mid} v(xtop.tq_p)={tap_mid} v(xtop.tq_n)={tap_mid}
iki xtop.ti_n xtop.ti_p pulse(0 {kick_ma*1m} 100p 10p 10p 40p 1)
ikq xtop.tq_n xtop.tq_p pulse(0 {kick_ma*1m} 162.5p 10p 10p 40p 1)

* TIMES FOR THE CONTROL BLOCK
* The control language can't read .param values, so each rides on a source.
* ngspice can fail on the last step of a run, so the run is paused at tstop
* and the transient is declared 1 ns longer.
vtime_stop time_stop 0 {tstop}
vtime_window time_window 0 {window}

* abstol as in the transistor run, whose numerics the fit shares
.options klu abstol=1e-10
.save v(ref) v(i) v(vctrl) v(vdd) v(xtop.ti_p) v(xtop.ti_n) v(xtop.cmli_p) v(xtop.cmli_n) v(xtop.div4) v(xtop.smp)
+ v(xtop.xqvco.i_p) v(xtop.xqvco.i_n) v(xtop.xqvco.q_p) v(xtop.xqvco.q_n) v(xtop.tq_p) v(xtop.tq_n)
+ v(xtop.xobi.vg) v(xtop.xobi.pk) v(xtop.xobi.vm) v(xtop.xobi.cmx)
+ v(xtop.xobq.vg) v(xtop.xobq.pk) v(xtop.xobq.vm) v(xtop.xobq.cmx)
* 10 ps steps, as in the transistor run, whose lock voltage the fit gives
.tran 10p {tstop+1n} 0 10p

.control
set num_threads=1
let t_stop = @vtime_stop[dc]
let t_window = @vtime_window[dc]
let t_early = t_window - 4n
stop when time > $&t_stop
run

* FREQUENCY AND TAPS
* The period is read on the taps. The buffer's delay still drifts by a few
* ps a nanosecond here, which moves the period read on i.
meas tran fit_supply find v(vdd) at=$&t_window
let half = fit_supply/2
let tap_diff = v(xtop.ti_p) - v(xtop.ti_n)
meas tran fit_period trig tap_diff val=0 td=$&t_window rise=1 targ tap_diff val=0 td=$&t_window rise=13
meas tran fit_vctrl avg v(vctrl) from=$&t_window to=$&t_stop
meas tran fit_tap_pp pp v(xtop.ti_p) from=$&t_window to=$&t_stop
meas tran fit_tap_mid avg v(xtop.ti_p) from=$&t_window to=$&t_stop
meas tran fit_tank_mid avg v(xtop.xqvco.i_p) from=$&t_window to=$&t_stop

* SLOW NODES
* Their means start the transistor run, so that it needs no long start of its own.
meas tran fit_ic_tank_ip avg v(xtop.xqvco.i_p) from=$&t_window to=$&t_stop
meas tran fit_ic_tank_in avg v(xtop.xqvco.i_n) from=$&t_window to=$&t_stop
meas tran fit_ic_tank_qp avg v(xtop.xqvco.q_p) from=$&t_window to=$&t_stop
meas tran fit_ic_tank_qn avg v(xtop.xqvco.q_n) from=$&t_window to=$&t_stop
meas tran fit_ic_tap_ip avg v(xtop.ti_p) from=$&t_window to=$&t_stop
meas tran fit_ic_tap_in avg v(xtop.ti_n) from=$&t_window to=$&t_stop
meas tran fit_ic_tap_qp avg v(xtop.tq_p) from=$&t_window to=$&t_stop
meas tran fit_ic_tap_qn avg v(xtop.tq_n) from=$&t_window to=$&t_stop
meas tran fit_ic_gain_i avg v(xtop.xobi.vg) from=$&t_window to=$&t_stop
meas tran fit_ic_peak_i avg v(xtop.xobi.pk) from=$&t_window to=$&t_stop
meas tran fit_ic_mid_i avg v(xtop.xobi.vm) from=$&t_window to=$&t_stop
meas tran fit_ic_cm_i avg v(xtop.xobi.cmx) from=$&t_window to=$&t_stop
meas tran fit_ic_gain_q avg v(xtop.xobq.vg) from=$&t_window to=$&t_stop
meas tran fit_ic_peak_q avg v(xtop.xobq.pk) from=$&t_window to=$&t_stop
meas tran fit_ic_mid_q avg v(xtop.xobq.vm) from=$&t_window to=$&t_stop
meas tran fit_ic_cm_q avg v(xtop.xobq.cmx) from=$&t_window to=$&t_stop

* EDGES
* Each is the first after the window opens. The driver takes them modulo the VCO period.
meas tran fit_tap_rise when v(xtop.ti_p)=v(xtop.ti_n) rise=1 td=$&t_window
meas tran fit_cml_rise when v(xtop.cmli_p)=v(xtop.cmli_n) rise=1 td=$&t_window
meas tran fit_out_rise when v(i)=$&half rise=1 td=$&t_window
meas tran fit_div4_rise when v(xtop.div4)=$&half rise=1 td=$&t_window
meas tran fit_ref_rise when v(ref)=$&half rise=1 td=$&t_early
meas tran fit_smp_fall when v(xtop.smp)=$&half fall=1 td=$&t_early
.endc

.end
