vctrl leakage in standby
.include ../ip/qvco.spice

* STANDBY STATE
* Bias stays on, pumps, QVCO and window comparator are off, the preset switch is open.
Vdd vdd 0 {vdd}
Von on 0 {vdd}
Voff off 0 0
Vhold hold 0 {vdd-0.2} ; CML common mode
xbias on ibias_vco ibias_obi ibias_obq ibias_pump ibias_fll vbp vbb vmid vref vdd 0 bias
rob ibias_obi vdd 60k
roq ibias_obq vdd 60k
xqvco ti_p ti_n tq_p tq_n vctrl vbp vbb ibias_vco off on off on off on off vdd 0 qvco
xpump hold hold off off ibias_pump vctrl vdd 0 sspump
xfll off off off off up dn ibias_fll vctrl vdd 0 fll
xlf vctrl vmid off vdd 0 loopfilter
xwin vctrl vmid off high low vdd 0 vctrl_window

* FORCED CONTROL VOLTAGE
Vvc vctrl 0 0.85

.dc Vvc 0.4 1.3 0.05
.meas dc leak_max_na max par('i(Vvc)*1e9')
.meas dc leak_min_na min par('i(Vvc)*1e9')
.meas dc leak_vmid_na find par('i(Vvc)*1e9') at=0.85
.meas dc leak_worst_na param='max(abs(leak_max_na), abs(leak_min_na))'
.end
