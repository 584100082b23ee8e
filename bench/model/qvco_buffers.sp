qvco frequency with the real output buffers as load
.include ../../ip/qvco_core.spice
.include ../../ip/bank.spice
.include ../../ip/qvco.spice
.include ../../ip/bias.spice
.include ../../ip/loopfilter.spice
.include ../../ip/outbuf.spice

.param vctrl_v=0.85
.param bit0=0
.param bit1=0
.param bit2=0
.param bit3=0
.param bit4=0
.param bit5=1
.param supply_shift=0
.param bias_step=0
.param en_at_op=1
.param kick_ma=10
.param kick_ns=0.1
.param step_ps=5
.param stop_ns=7

* SUPPLY AND BIAS
Vdd vdd 0 {vdd+supply_shift}
Vbias_en bias_en 0 {vdd+supply_shift}
xbias bias_en ibias_vco ibias_obi ibias_obq ibias_pump ibias_fll vbp vbb vmid_bias vref vdd 0 bias
rpump ibias_pump vdd 60k
rfll ibias_fll vdd 60k
cmid vmid_bias 0 12p
cw_ibias_vco ibias_vco 0 30f
cw_vbp vbp 0 10f
cw_vbb vbb 0 10f
cw_vref vref 0 20f
* A small sink beside the bias block's output moves the tail current for the
* sensitivity run; it is zero otherwise.
Ibias_step ibias_vco 0 {bias_step}

* CONTROL VOLTAGE
* The filter is preset to the grid voltage, so vctrl carries the loop's own
* capacitance and switch impedance at twice the VCO frequency.
Vgrid vmid 0 {vctrl_v}
Vpreset preset 0 {vdd+supply_shift}
xlf vctrl vmid preset vdd 0 loopfilter
cw_vctrl vctrl 0 20f

* BANK CODE
Vb0 b0s 0 {bit0*(vdd+supply_shift)}
Vb1 b1s 0 {bit1*(vdd+supply_shift)}
Vb2 b2s 0 {bit2*(vdd+supply_shift)}
Vb3 b3s 0 {bit3*(vdd+supply_shift)}
Vb4 b4s 0 {bit4*(vdd+supply_shift)}
Vb5 b5s 0 {bit5*(vdd+supply_shift)}
Rb0 b0s b0 1k
Rb1 b1s b1 1k
Rb2 b2s b2 1k
Rb3 b3s b3 1k
Rb4 b4s b4 1k
Rb5 b5s b5 1k

* ENABLE
Ven en_src 0 pwl(0 {en_at_op*(vdd+supply_shift)} 0.2n {en_at_op*(vdd+supply_shift)} 0.25n {vdd+supply_shift})
Ren en_src en 200

* QVCO
xq ti_p ti_n tq_p tq_n vctrl vbp vbb ibias_vco en b0 b1 b2 b3 b4 b5 vdd 0 qvco
cw_ti_p ti_p 0 10f
cw_ti_n ti_n 0 10f
cw_tq_p tq_p 0 10f
cw_tq_n tq_n 0 10f

* OUTPUT BUFFERS
xobi ti_p ti_n i ib cmli_p cmli_n q seqi en ibias_obi vref vdd 0 outbuf
xobq tq_p tq_n q qb cmlq_p cmlq_n i seq_ok en ibias_obq vref vdd 0 outbuf
cl_i i 0 100f
cl_ib ib 0 100f
cl_q q 0 100f
cl_qb qb 0 100f
cw_cmli_p cmli_p 0 5f
cw_cmli_n cmli_n 0 5f
cw_cmlq_p cmlq_p 0 5f
cw_cmlq_n cmlq_n 0 5f

* START KICK
* The tanks are pushed apart from the operating point, Q a quarter period
* after I, so the cores start in the Q-lags-I sequence.
Iki ti_n ti_p pulse(0 {kick_ma*1m} {kick_ns*1n} 10p 10p 40p 1)
Ikq tq_n tq_p pulse(0 {kick_ma*1m} {kick_ns*1n+62.5p} 10p 10p 40p 1)

* ngspice can fail on the last step of a run, so the run is paused at the
* stop time and the transient is declared 1 ns longer.
vtime_stop time_stop 0 {stop_ns*1n}
.tran {step_ps*1p} {stop_ns*1n+1n} 0 {step_ps*1p}
.save v(ti_p) v(ti_n) v(tq_p) v(tq_n) v(xq.i_p) v(xq.i_n) v(en)

.control
set num_threads=1
let t_stop = @vtime_stop[dc]
stop when time > $&t_stop
run
let tap = v(ti_p)-v(ti_n)
let tap_q = v(tq_p)-v(tq_n)
let tank = v(xq.i_p)-v(xq.i_n)
let tank_cm = (v(xq.i_p)+v(xq.i_n))/2
set wr_singlescale
set wr_vecnames
wrdata qvco.table tap tap_q tank v(en) tank_cm
.endc
.end
