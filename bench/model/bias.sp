bias start and the noise of the QVCO's tail bias
.include ../../ip/bias.spice
.include ../../ip/qvco_core.spice
.include ../../ip/bank.spice
.include ../../ip/qvco.spice

Vdd vdd 0 {vdd}

* ENABLE
* en rises at 20 ns from a kit buffer in the transient, which starts in the
* power-down state. op and noise take the dc value, so the bias is on there.
Ven en_src 0 dc {vdd} pulse(0 {vdd} 20n 100p 100p 10u 20u)
xdrv en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
cw_en en 0 10f

xb en ibias_vco ibias_obi ibias_obq ibias_pump ibias_fll vbp vbb vmid vref vdd 0 bias

* QVCO
* The whole QVCO takes the line, so its tail gates and their filter load it. The QVCO is off
* in the transient, as it is while the bias starts, and on at the noise run's operating point,
* where the filter's bypass is open.
Vqen qen 0 dc {vdd} pwl(0 0 1 0)
Vctrl vctrl 0 0.85
xq ti_p ti_n tq_p tq_n vctrl vbp vbb ibias_q qen 0 0 0 0 0 0 vdd 0 qvco
Vm_vco ibias_q ibias_vco 0
cw_vco ibias_q 0 30f
Iin ibias_q 0 dc 0 ac 1
cw_ti_p ti_p 0 10f
cw_ti_n ti_n 0 10f
cw_tq_p tq_p 0 10f
cw_tq_n tq_n 0 10f

* OTHER CONSUMERS
robi ibias_obi vdd 60k
robq ibias_obq vdd 60k
rpump ibias_pump vdd 60k
rfll ibias_fll vdd 60k
cmid vmid 0 12p
cw_vbp vbp 0 10f
cw_vbb vbb 0 10f
cw_vref vref 0 30f

* TAIL GATE PROBE
* A copy of the QVCO's diode on a probe of the tail gates carries the line current that
* those gates stand for. The tails carry 150 times as much, so the bias is ready when the copy is.
Egate gate_copy 0 xq.xcore.tgate 0 1
Vm_copy vdd s_copy 0
xcopy gate_copy gate_copy s_copy vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
tran 0.5n 600.25n
meas tran i_copy_final avg i(Vm_copy) from=550n to=600n
let i_start = 0.9*i_copy_final
meas tran t_en when v(en)=0.9 rise=1
meas tran t_on when i(Vm_copy)=$&i_start rise=1
let bias_settle_s = t_on - t_en
print bias_settle_s i_copy_final

* LINE CURRENT AT THE NOISE RUN'S OPERATING POINT
op
let bias_line_a = i(Vm_vco)
let en_op_v = v(en)
print bias_line_a en_op_v

* LINE NOISE SEEN AT THE TAIL GATES
* The tail gates' noise is referred to the line by the line's dc gain to them, so the
* spectrum keeps the filter's pole, which the noise run's own input referral would divide out.
tf v(xq.xcore.tgate) Iin
let line_gain_ohm = abs(transfer_function)
print line_gain_ohm
set wr_singlescale
set wr_vecnames
noise v(xq.xcore.tgate) Iin dec 10 10k 100meg
setplot noise1
let line_noise = onoise_spectrum / tf1.line_gain_ohm
wrdata bias_noise.table line_noise
.endc
.end
