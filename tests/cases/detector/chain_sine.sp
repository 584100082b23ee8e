detector_gain measurement on a sine of known slope
* Each chain draws amp * sin(phase - lock) fC out of vctrl in a 1 ns pulse, so
* the charge per radian is amp and the lock phase is lock. The filter is an
* ideal 13 kohm, 21.6 pF and 0.15 pF.
.param aperture=-10 amp=60 lock=-7.5
Vaperture aperture 0 {aperture}
.subckt chain phase=0
Vc vctrl 0 0
Iq vctrl 0 pulse(0 {amp*sin((phase+aperture-lock)*3.14159265/180)*1e-6} 3n 1p 1p 1n 8n)
.ends chain
xp1 chain phase=-40
xp2 chain phase=-20
xp3 chain phase=0
xp4 chain phase=20
xp5 chain phase=40
Ilf 0 lf_vctrl dc 0 ac 1
Rlf lf_vctrl 0 1g
Rr lf_vctrl nz 13k
Cc1 nz 0 21.6p
Cc2 lf_vctrl 0 0.15p
.tran 10p 18.5n
