bias start and the noise of the QVCO's tail bias
.include ../../ip/bias.spice

Vdd vdd 0 {vdd}

* ENABLE
* en rises at 20 ns from a kit buffer in the transient, which starts in the
* power-down state. op and noise take the dc value, so the bias is on there.
Ven en_src 0 dc {vdd} pulse(0 {vdd} 20n 100p 100p 10u 20u)
xdrv en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
cw_en en 0 10f

xb en ibias_vco ibias_obi ibias_obq ibias_pump ibias_fll vbp vbb vmid vref vdd 0 bias

* CONSUMERS
* The QVCO's input is its 20 uA diode. Noise referred to the ac source beside
* it is the noise current in the ibias_vco line.
Vm_vco vdd s_vco 0
xl_vco ibias_vco ibias_vco s_vco vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_vco ibias_vco 0 30f
Iin ibias_vco 0 dc 0 ac 1
robi ibias_obi vdd 60k
robq ibias_obq vdd 60k
rpump ibias_pump vdd 60k
rfll ibias_fll vdd 60k
cmid vmid 0 12p
cw_vbp vbp 0 10f
cw_vbb vbb 0 10f
cw_vref vref 0 30f

.control
set num_threads=1
tran 0.5n 600.25n
meas tran i_vco_final avg i(Vm_vco) from=550n to=600n
let i_start = 0.9*i_vco_final
meas tran t_en when v(en)=0.9 rise=1
meas tran t_on when i(Vm_vco)=$&i_start rise=1
let bias_settle_s = t_on - t_en
print bias_settle_s i_vco_final

* LINE CURRENT AT THE NOISE RUN'S OPERATING POINT
op
let bias_line_a = i(Vm_vco)
let en_op_v = v(en)
print bias_line_a en_op_v

* SPECTRUM
set wr_singlescale
set wr_vecnames
noise v(ibias_vco) Iin dec 10 10k 100meg
setplot noise1
wrdata bias_noise.table inoise_spectrum
.endc
.end
