vctrl leakage in standby over the control range
.include ../../ip/qvco_core.spice
.include ../../ip/bank.spice
.include ../../ip/qvco.spice
.include ../../ip/bias.spice
.include ../../ip/sspump.spice
.include ../../ip/fll.spice
.include ../../ip/loopfilter.spice
.include ../../ip/vctrl_window.spice

* STANDBY
* The bias stays on. Both pumps, the helper, the preset, the QVCO and the window
* comparator are off, and the held samples sit at the CML common mode.
.param cml_drop=0.2

Vdd vdd 0 {vdd}
Von on 0 {vdd}
Voff off 0 0
Vhold hold 0 {vdd-cml_drop}
xbias on ibias_vco ibias_obi ibias_obq ibias_pump ibias_fll vbp vbb vmid vref vdd 0 bias
rob ibias_obi vdd 60k
roq ibias_obq vdd 60k
xq ti_p ti_n tq_p tq_n vctrl vbp vbb ibias_vco off on off on off on off vdd 0 qvco
xpump hold hold off off ibias_pump vctrl vdd 0 sspump
xfll off off off off up dn ibias_fll vctrl vdd 0 fll
xlf vctrl vmid off vdd 0 loopfilter
xwin vctrl vmid off high low vdd 0 vctrl_window

* FORCED CONTROL VOLTAGE
* i(Vvc) is the current that the blocks push into vctrl.
Vvc vctrl 0 0.85

.control
set num_threads=1
* The sweep is run from here alone. With a .dc line as well, ngspice ran it twice.
dc Vvc 0.4 1.3 0.1
meas dc leak_v040 find i(Vvc) at=0.4
meas dc leak_v050 find i(Vvc) at=0.5
meas dc leak_v060 find i(Vvc) at=0.6
meas dc leak_v070 find i(Vvc) at=0.7
meas dc leak_v080 find i(Vvc) at=0.8
meas dc leak_v090 find i(Vvc) at=0.9
meas dc leak_v100 find i(Vvc) at=1
meas dc leak_v110 find i(Vvc) at=1.1
meas dc leak_v120 find i(Vvc) at=1.2
meas dc leak_v130 find i(Vvc) at=1.3
.endc
.end
