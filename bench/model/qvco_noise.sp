noise current across the I tank at bias points of the cycle
.include ../../ip/qvco_core.spice
.include ../../ip/bank.spice
.include ../../ip/bias.spice

* The cores and banks are placed without the coils, and each tank node is
* forced through 1 H from a source, so the devices sit at the voltages of one
* point of the cycle while the tank stays open above a few kHz. The coils'
* own loss is added from coil_q where the figure is made. Q is forced a
* quarter cycle behind I.
.param tank_amp=1.1
.param tank_cm=0.9
.param vctrl_v=0.85
.param angle=0.3927

Vdd vdd 0 {vdd}
Von on 0 {vdd}
Voff off 0 0
xbias on ibias_vco ibias_obi ibias_obq ibias_pump ibias_fll vbp vbb vmid vref vdd 0 bias
robi ibias_obi vdd 60k
robq ibias_obq vdd 60k
rpump ibias_pump vdd 60k
rfll ibias_fll vdd 60k
cmid vmid 0 12p
Vctrl vctrl 0 {vctrl_v}
xcore ti_p ti_n tq_p tq_n i_p i_n q_p q_n vctrl vbp vbb ibias_vco on vdd 0 qvco_core
xbank_i i_p i_n off off off off off on vdd 0 bank
xbank_q q_p q_n off off off off off on vdd 0 bank
cw_i_p i_p 0 15f
cw_i_n i_n 0 15f
cw_q_p q_p 0 15f
cw_q_n q_n 0 15f
cw_ti_p ti_p 0 10f
cw_ti_n ti_n 0 10f
cw_tq_p tq_p 0 10f
cw_tq_n tq_n 0 10f

* FORCING
* angle is the I tank's phase in the cycle. Q is a quarter cycle behind.
.param xi={tank_amp*cos(angle)/2}
.param xq={tank_amp*sin(angle)/2}
Vfi_p fi_p 0 {tank_cm+xi}
Vfi_n fi_n 0 {tank_cm-xi}
Vfq_p fq_p 0 {tank_cm+xq}
Vfq_n fq_n 0 {tank_cm-xq}
Lfi_p fi_p i_p 1
Lfi_n fi_n i_n 1
Lfq_p fq_p q_p 1
Lfq_n fq_n q_n 1
Iin i_n i_p dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Each noise run leaves its spectrum in an odd plot (noise1, noise3 and so
* on) and its totals in the next one. alterparam needs a reset to reach the
* sources.

* 22.5 DEG
noise v(i_p,i_n) Iin dec 5 1k 10g
setplot noise1
wrdata noise1.table inoise_spectrum

* 67.5 DEG
alterparam angle=1.178097
reset
noise v(i_p,i_n) Iin dec 5 1k 10g
setplot noise3
wrdata noise2.table inoise_spectrum

* 112.5 DEG
alterparam angle=1.963495
reset
noise v(i_p,i_n) Iin dec 5 1k 10g
setplot noise5
wrdata noise3.table inoise_spectrum

* 157.5 DEG
alterparam angle=2.748894
reset
noise v(i_p,i_n) Iin dec 5 1k 10g
setplot noise7
wrdata noise4.table inoise_spectrum
.endc
.end
