detector_gain measurement on set charges
* Each chain draws q fC out of vctrl in a 1 ns pulse.
.param aperture=-10 q1=0 q2=0 q3=0 q4=0 q5=0
Vaperture aperture 0 {aperture}
.subckt chain q=0
Vc vctrl 0 0
Iq vctrl 0 pulse(0 {q*1e-6} 3n 1p 1p 1n 8n)
.ends chain
xp1 chain q={q1}
xp2 chain q={q2}
xp3 chain q={q3}
xp4 chain q={q4}
xp5 chain q={q5}
Ilf 0 lf_vctrl dc 0 ac 1
Rlf lf_vctrl 0 1g
Rr lf_vctrl nz 13k
Cc1 nz 0 21.6p
Cc2 lf_vctrl 0 0.15p
.tran 10p 18.5n
