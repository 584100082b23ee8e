output noise current of the sampling pump with its pulse on
.include ../../ip/sspump.spice
.include ../../ip/bias.spice

* The pulse is held high and the held samples sit at the CML common mode, the
* pump's state at lock in the middle of its pulse. The pump's output current
* noise is referred to the ac source on vctrl.
.param cml_drop=0.2

Vdd vdd 0 {vdd}
Von on 0 {vdd}
Vhold hold 0 {vdd-cml_drop}
xbias on ibias_vco ibias_obi ibias_obq ibias_pump ibias_fll vbp vbb vmid vref vdd 0 bias
rvco ibias_vco vdd 60k
robi ibias_obi vdd 60k
robq ibias_obq vdd 60k
rfll ibias_fll vdd 60k
cmid vmid 0 12p
xpump hold hold on on ibias_pump vctrl vdd 0 sspump
Rload vctrl vload 10k noisy=0
Vload vload 0 0.85
Iin 0 vctrl dc 0 ac 1

.control
set num_threads=1
op
noise v(vctrl) Iin lin 1 10meg 10meg
let pump_noise_a2_hz = inoise_spectrum^2
print pump_noise_a2_hz
.endc
.end
