loop filter impedance on vctrl and the sampler's hold capacitance
.include ../../ip/qvco_core.spice
.include ../../ip/bank.spice
.include ../../ip/qvco.spice
.include ../../ip/bias.spice
.include ../../ip/sspd.spice
.include ../../ip/sspump.spice
.include ../../ip/fll.spice
.include ../../ip/loopfilter.spice
.include ../../ip/vctrl_window.spice

* LOCKED STATE BETWEEN PULSES
* Preset and helper off, sampling pump on with its pulse low, QVCO and window
* comparator on, vctrl at vmid, code 32.
Vdd vdd 0 {vdd}
Von on 0 {vdd}
Voff off 0 0
xbias on ibias_vco ibias_obi ibias_obq ibias_pump ibias_fll vbp vbb vmid_bias vref vdd 0 bias
rob ibias_obi vdd 60k
roq ibias_obq vdd 60k
cmid vmid_bias 0 12p
xq ti_p ti_n tq_p tq_n vctrl vbp vbb ibias_vco on off off off off off on vdd 0 qvco
xpump hold_p hold_n off on ibias_pump vctrl vdd 0 sspump
xfll off off off off up dn ibias_fll vctrl vdd 0 fll
Vmid vmid 0 0.85
xlf vctrl vmid off vdd 0 loopfilter
xwin vctrl vmid on high low vdd 0 vctrl_window
cw_vctrl vctrl 0 20f

* The operating point of vctrl comes through 10 Mohm, whose admittance is
* taken out of the result.
Vop vop 0 0.85
Rop vop vctrl 10meg noisy=0
Iac 0 vctrl dc 0 ac 1

* HOLD NODES
* The sampler is open (smp low) and its inputs sit at the CML common mode
* behind the CML stage's output impedance. An ac current into hold_p gives
* its capacitance.
.param cml_r=300
.param cml_drop=0.2
Vcm cm 0 {vdd-cml_drop}
Rcp cm in_p {cml_r}
Rcn cm in_n {cml_r}
xs in_p in_n off hold_p hold_n vdd 0 sspd
Rhold cm hold_p 10meg noisy=0
Rholdn cm hold_n 10meg noisy=0
Ihold 0 hold_p dc 0 ac 1n
cw_hold_p hold_p 0 5f
cw_hold_n hold_n 0 5f

.control
set num_threads=1
* 100 kHz, 1 MHz and 1 GHz are points 0, 1 and 4
ac dec 1 100k 1g
let y = 1/v(vctrl) - 1/10meg
let g_low = real(y[0])
let b_low = imag(y[0])
let g_mid = real(y[1])
let b_mid = imag(y[1])
let g_high = real(y[4])
let b_high = imag(y[4])
print g_low b_low g_mid b_mid g_high b_high

* HOLD CAPACITANCE
* A sweep of its own with no current into vctrl. The pump's idle outputs
* follow vctrl, and the 1 A into vctrl reaches the hold nodes through the pump.
alter Iac acmag=0
ac dec 1 100k 1g
let c_hold = imag(1n/v(hold_p)[0])/(2*pi*100k)
print c_hold
.endc
.end
