detector and pump gain of the sub-sampling loop
.include ../ip/sspump.spice
.include ../ip/sspd.spice
.include ../ip/bias.spice

* The held common mode follows the CML stage, whose loads drop vdd - vref.
.param vcm={vdd-0.4}
.param shift={250p/360} ; one degree at 4 GHz
* The held sample is the input of about 23 ps before smp falls, because the
* sampler's tracking lag exceeds its switch's opening delay (from this bench
* at tt). The phases are taken about that instant.
.param aperture=33

Vdd vdd 0 {vdd}
Vpul pulse_src 0 pulse(0 {vdd} 2.985n 30p 30p 0.97n 8n) ; 1.000 ns at half swing, every 8 ns

* HELD LEVEL INTO ONE PUMP
* Each pump gets its own vctrl source, bias sink and 200 ohm pulse driver,
* so every level and every vctrl value is measured in one transient.
.subckt held vdd pulse_src level=0 vc=0.85 en=1
Vhp hold_p 0 {vcm+level/2}
Vhn hold_n 0 {vcm-level/2}
Ven en 0 {en*vdd}
Rpul pulse_src pulse 200
cw_pul pulse 0 10f ; wire 100 um from refpath
Ib ibias 0 20u
Vc vctrl 0 {vc}
Vsup vdd vdd_pump 0
xdut hold_p hold_n pulse en ibias vctrl vdd_pump 0 sspump
.ends held

* PUMP ON THE BIAS BLOCK
* The 20 uA stand-in holds the tail current fixed over temperature. This pump
* takes ibias_pump from the constant-gm reference instead, which shows the
* gain the loop will see at each corner.
.subckt biased vdd pulse_src level=0
Vhp hold_p 0 {vcm+level/2}
Vhn hold_n 0 {vcm-level/2}
Rpul pulse_src pulse 200
cw_pul pulse 0 10f ; wire 100 um from refpath
Vc vctrl 0 0.85
xbias vdd vdd vdd vdd ibias vdd vbp vbb vmid vref vdd 0 bias
cw_ib ibias 0 20f ; wire 200 um from bias
xdut hold_p hold_n pulse vdd ibias vctrl vdd 0 sspump
.ends biased

* SAMPLER AND PUMP
* The sine's rising zero crossings fall at 2.000 ns in every period. A
* positive phase moves the sampling edge later, which reads as an early
* oscillator.
.subckt chain vdd pulse_src phase=0
Vsp sp 0 sin({vcm} 0.15 4g 0 0 0)
Vsn sn 0 sin({vcm} -0.15 4g 0 0 0)
Rsp sp in_p 50
Rsn sn in_n 50
Vqp qp 0 sin({vcm} 0.15 4g 0 0 -90)
Vqn qn 0 sin({vcm} -0.15 4g 0 0 -90)
Rqp qp qin_p 50
Rqn qn qin_n 50
Vsmp smp_src 0 pulse(0 {vdd} {1.3n-17.5p+(phase+aperture)*shift} 35p 35p 0.665n 8n)
Rsmp smp_src smp 100
cw_smp smp 0 10f ; wire 100 um from refpath
Rpul pulse_src pulse 200
cw_pul pulse 0 10f ; wire 100 um from refpath
Ib ibias 0 20u
Vc vctrl 0 0.85
xs in_p in_n smp hold_p hold_n vdd 0 sspd
xsq qin_p qin_n smp qhold_p qhold_n vdd 0 sspd ; Q-side dummy sampler on the same smp
cw_hp hold_p 0 5f ; wire 50 um
cw_hn hold_n 0 5f ; wire 50 um
xdut hold_p hold_n pulse vdd ibias vctrl vdd 0 sspump
.ends chain

* LEVELS AT VCTRL 0.85 V
xl1 vdd pulse_src held level=-0.2
xl2 vdd pulse_src held level=-0.1
xl3 vdd pulse_src held level=0
xl4 vdd pulse_src held level=0.1
xl5 vdd pulse_src held level=0.2

* LEVELS AT THE ENDS OF THE CONTROL RANGE
xa1 vdd pulse_src held level=-0.2 vc=0.4
xa2 vdd pulse_src held level=-0.1 vc=0.4
xa3 vdd pulse_src held level=0 vc=0.4
xa4 vdd pulse_src held level=0.1 vc=0.4
xa5 vdd pulse_src held level=0.2 vc=0.4
xb1 vdd pulse_src held level=-0.2 vc=1.3
xb2 vdd pulse_src held level=-0.1 vc=1.3
xb3 vdd pulse_src held level=0 vc=1.3
xb4 vdd pulse_src held level=0.1 vc=1.3
xb5 vdd pulse_src held level=0.2 vc=1.3

* LEVELS WITH THE BIAS BLOCK
xk1 vdd pulse_src biased level=-0.1
xk2 vdd pulse_src biased level=0.1

* DISABLED
xoff vdd pulse_src held level=0 en=0

* PHASES
xp1 vdd pulse_src chain phase=-30
xp2 vdd pulse_src chain phase=-15
xp3 vdd pulse_src chain phase=0
xp4 vdd pulse_src chain phase=15
xp5 vdd pulse_src chain phase=30

.options method=trap
.tran 1p 19n 0 4p

.control
set num_threads=1
run

* CHARGE INTO VCTRL OVER THE SECOND PERIOD
meas tran qc_l1 integ i(v.xl1.vc) from=10.5n to=18.5n
meas tran qc_l2 integ i(v.xl2.vc) from=10.5n to=18.5n
meas tran qc_l3 integ i(v.xl3.vc) from=10.5n to=18.5n
meas tran qc_l4 integ i(v.xl4.vc) from=10.5n to=18.5n
meas tran qc_l5 integ i(v.xl5.vc) from=10.5n to=18.5n
meas tran qc_a1 integ i(v.xa1.vc) from=10.5n to=18.5n
meas tran qc_a2 integ i(v.xa2.vc) from=10.5n to=18.5n
meas tran qc_a3 integ i(v.xa3.vc) from=10.5n to=18.5n
meas tran qc_a4 integ i(v.xa4.vc) from=10.5n to=18.5n
meas tran qc_a5 integ i(v.xa5.vc) from=10.5n to=18.5n
meas tran qc_b1 integ i(v.xb1.vc) from=10.5n to=18.5n
meas tran qc_b2 integ i(v.xb2.vc) from=10.5n to=18.5n
meas tran qc_b3 integ i(v.xb3.vc) from=10.5n to=18.5n
meas tran qc_b4 integ i(v.xb4.vc) from=10.5n to=18.5n
meas tran qc_b5 integ i(v.xb5.vc) from=10.5n to=18.5n
meas tran qc_k1 integ i(v.xk1.vc) from=10.5n to=18.5n
meas tran qc_k2 integ i(v.xk2.vc) from=10.5n to=18.5n
meas tran qc_p1 integ i(v.xp1.vc) from=10.5n to=18.5n
meas tran qc_p2 integ i(v.xp2.vc) from=10.5n to=18.5n
meas tran qc_p3 integ i(v.xp3.vc) from=10.5n to=18.5n
meas tran qc_p4 integ i(v.xp4.vc) from=10.5n to=18.5n
meas tran qc_p5 integ i(v.xp5.vc) from=10.5n to=18.5n

* LEAKAGE AND SUPPLY
* Leakage is averaged from 1 ns after the pulse to the end of the period.
meas tran il_on avg i(v.xl3.vc) from=13n to=18.5n
meas tran il_off avg i(v.xoff.vc) from=13n to=18.5n
meas tran isup avg i(v.xl3.vsup) from=10.5n to=18.5n
meas tran vsup avg v(vdd) from=10.5n to=18.5n

* FIGURES
let q_m200_fc = qc_l1*1e15
let q_m100_fc = qc_l2*1e15
let q_offset_fc = qc_l3*1e15
let q_p100_fc = qc_l4*1e15
let q_p200_fc = qc_l5*1e15
print q_m200_fc q_m100_fc q_offset_fc q_p100_fc q_p200_fc

* Least-squares slope over the five levels, as charge out of vctrl, so a
* positive figure is the loop's own polarity.
let q_per_v_fc = -(0.2*(qc_l5-qc_l1)+0.1*(qc_l4-qc_l2))/0.1*1e15
let q_per_rad_fc = q_per_v_fc*0.3
let q_per_v_low_fc = -(0.2*(qc_a5-qc_a1)+0.1*(qc_a4-qc_a2))/0.1*1e15
let q_per_v_high_fc = -(0.2*(qc_b5-qc_b1)+0.1*(qc_b4-qc_b2))/0.1*1e15
let q_offset_low_fc = qc_a3*1e15
let q_offset_high_fc = qc_b3*1e15
print q_per_v_fc q_per_rad_fc q_per_v_low_fc q_per_v_high_fc q_offset_low_fc q_offset_high_fc

* Central difference over +/-0.1 V, against the same from the stand-in.
let q_per_v_mid_fc = -(qc_l4-qc_l2)/0.2*1e15
let q_per_v_bias_fc = -(qc_k2-qc_k1)/0.2*1e15
let q_per_rad_bias_fc = q_per_v_bias_fc*0.3
print q_per_v_mid_fc q_per_v_bias_fc q_per_rad_bias_fc

let leak_na = il_on*1e9
let leak_off_na = il_off*1e9
let i_vdd_ma = isup*1e3
let power_mw = i_vdd_ma*vsup
print leak_na leak_off_na i_vdd_ma power_mw

let q_ph_m30_fc = qc_p1*1e15
let q_ph_m15_fc = qc_p2*1e15
let q_ph_0_fc = qc_p3*1e15
let q_ph_p15_fc = qc_p4*1e15
let q_ph_p30_fc = qc_p5*1e15
print q_ph_m30_fc q_ph_m15_fc q_ph_0_fc q_ph_p15_fc q_ph_p30_fc

* Least-squares line over the five phases (steps of 15 deg, 0.2618 rad).
* The chain gain is charge out of vctrl per radian of early oscillator, and
* chain_offset_deg is where the line crosses zero charge, from the aperture.
let q_slope = (2*(qc_p5-qc_p1)+(qc_p4-qc_p2))/(10*0.2618)
let q_mean = (qc_p1+qc_p2+qc_p3+qc_p4+qc_p5)/5
let q_per_rad_chain_fc = -q_slope*1e15
let chain_sign = -q_slope/abs(q_slope)
let chain_offset_deg = -q_mean/q_slope*180/pi
print q_per_rad_chain_fc chain_sign chain_offset_deg
.endc
.end
