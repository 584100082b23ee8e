spur measurement on a known ripple and a known oscillator gain
* The two oscillators run 8 MHz apart for 0.1 V about 4.000 GHz (80 MHz/V).
* Each chain draws amp * sin(phase - lock) fC from its held vctrl in a 1 ns
* pulse, plus a 125 MHz sine of ripple / 3.3 kohm, and vctrl's impedance is
* a plain 3.3 kohm, so the ripple is ripple volts at every phase. The ripple,
* the lock phase and the upper oscillator can differ at the lower (below
* 0.6 V) and upper (above 0.95 V) lock voltages.
.param aperture=-10 phase_a=-20 phase_b=0 phase_c=20
.param amp=60 lock=-7.5 f_low=3.996g f_high=4.004g ripple=1m
.param ripple_low=1m ripple_high=1m lock_low=-7.5 lock_high=-7.5 f_high_high=4.004g
.param vdd=1.8 vmid=0.85 vlock=0.85
Vdd vdd 0 {vdd}
Vmid vmid 0 {vmid}
Vaperture aperture 0 {aperture}
Vl tl_ip 0 sin(0 0.5 {f_low})
Vln tl_in 0 0
Vh th_ip 0 sin(0 0.5 {vlock > 0.95 ? f_high_high : f_high})
Vhn th_in 0 0
.subckt chain phase=0
Vhold vhold 0 {vlock}
Rhold vctrl vhold 1
Iq vctrl 0 pulse(0 {amp*sin((phase+aperture-(vlock < 0.6 ? lock_low : vlock > 0.95 ? lock_high : lock))*3.14159265/180)*1e-6} 3n 1p 1p 1n 8n)
Ir vctrl 0 sin(0 {(vlock < 0.6 ? ripple_low : vlock > 0.95 ? ripple_high : ripple)/3.3k} 125meg)
.ends chain
xa chain phase={phase_a}
xb chain phase={phase_b}
xc chain phase={phase_c}
Izf 0 zf dc 0 ac 1
Rzf zf 0 3.3k
