spur measurement on a known ripple and a known oscillator gain
* The two oscillators run 8 MHz apart for 0.1 V about 4.000 GHz (80 MHz/V).
* Each chain draws amp * sin(phase - lock) fC out of vctrl in a 1 ns pulse,
* and a current into 20 pF puts a sine of ripple volts at 125 MHz on vctrl,
* riding on a ramp of drift volts a second once vctrl is left to the filter.
.param aperture=-10 phase_a=-20 phase_b=0 phase_c=20 hold_r=1 vco_on=1
.param amp=60 lock=-7.5 f_low=3.996g f_high=4.004g ripple=1m drift=1e4
Vaperture aperture 0 {aperture}
Vl tl_ip 0 sin(0 0.5 {f_low})
Vln tl_in 0 0
Vh th_ip 0 sin(0 0.5 {f_high})
Vhn th_in 0 0
.subckt chain phase=0
Vhold vhold 0 0.85
Rhold vctrl vhold {hold_r}
Cv vctrl 0 20p
Iq vctrl 0 pulse(0 {amp*sin((phase+aperture-lock)*3.14159265/180)*1e-6} 3n 1p 1p 1n 8n)
Ir 0 vctrl sin(0 {ripple*2*3.14159265*125e6*20p} 125meg)
Id 0 vctrl pwl(0 0 1n {drift*20p*(1-vco_on)})
.ends chain
xa chain phase={phase_a}
xb chain phase={phase_b}
xc chain phase={phase_c}
