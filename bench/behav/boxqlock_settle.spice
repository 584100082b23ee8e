* Top level of the settling run. The QVCO and its dividers are the fitted
* behavioural model, and every other block of the I path and the helper are the
* transistor leaves. The ports are those of boxqlock, so one harness drives
* either top.
.subckt boxqlock_settle ref i ib q qb b0 b1 b2 b3 b4 b5 bias_en vco_en div_en ss_en pump_en fll_en fll_clear preset
+ up_seen dn_seen seq_ok div32 clk vctrl vdd vss
+ f0=4e9 kv=50e6 k2=0 amp=0.6 vcm=0.9 ph0=0 d4=0.3 wvar=15

* BIAS
xbias bias_en ibias_vco ibias_obi ibias_obq ibias_pump ibias_fll vbp vbb vmid vref vdd vss bias

* OSCILLATOR AND DIVIDERS
xvco ti_p ti_n tq_p tq_n vctrl div4 div32 vdd vss behav_vco_div f0={f0} kv={kv} k2={k2} v0=0.85 amp={amp} vcm={vcm}
+ ph0={ph0} d4={d4}

* I PATH
xobi ti_p ti_n i ib cmli_p cmli_n vss seqi vco_en ibias_obi vref vdd vss outbuf
xref ref div4 ss_en smp pulse ref_fll clk vdd vss refpath
xspi cmli_p cmli_n smp hold_p hold_n vdd vss sspd
xpump hold_p hold_n pulse pump_en ibias_pump vctrl vdd vss sspump
xlf vctrl vmid preset vdd vss loopfilter

* FREQUENCY HELPER
xfll ref_fll div32 fll_en fll_clear up_seen dn_seen ibias_fll vctrl vdd vss fll

* VARACTOR LOAD
* The behavioural QVCO draws nothing from vctrl. The kit capacitor stands for
* the QVCO's control input, sized by the bench to the capacitance measured at
* the corner, the fit's code and its lock voltage.
xcvar vctrl vss sky130_fd_pr__cap_mim_m3_1 w={wvar} l={wvar}

* LOADS
* The behavioural divider takes no current from i, so the clock gates of the
* transistor divider stand here as their capacitance.
cdiv i vss 12f ; two 3 um gates and the compensation device
rq_p tq_p vss 100k
rq_n tq_n vss 100k
rq q vss 100k
rqb qb vss 100k
rseq seq_ok vss 100k

* WIRE LOADS
cw_ti_p ti_p vss 10f
cw_ti_n ti_n vss 10f
cw_cmli_p cmli_p vss 5f
cw_cmli_n cmli_n vss 5f
cw_div4 div4 vss 10f
cw_div32 div32 vss 20f
cw_smp smp vss 10f
cw_pulse pulse vss 5f
cw_hold_p hold_p vss 5f
cw_hold_n hold_n vss 5f
cw_vctrl vctrl vss 20f
cw_ref_fll ref_fll vss 10f
cw_ibias_vco ibias_vco vss 30f
cw_ibias_obi ibias_obi vss 30f
cw_ibias_pump ibias_pump vss 30f
cw_ibias_fll ibias_fll vss 30f
cw_vbp vbp vss 10f
cw_vbb vbb vss 10f
cw_vmid vmid vss 10f
cw_vref vref vss 20f

.ends boxqlock_settle
