fll dead zone, pump currents, activity flags and leakage
.include ../ip/fll.spice
.options method=trap

* SUPPLIES
* xm3 alone draws from Vdd, and it pumps up in every cycle. The other copies share Vsup.
Vdd vdd 0 {vdd}
Vsup vsup 0 {vdd}
Ven_src en_src 0 pwl(0 0 4n 0 4.05n {vdd})
Ren en_src en 200
Vclear_src clear_src 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
Rclear clear_src clear 200
Voff off 0 0

* REFERENCE
* ref_fll rises at 12 ns and every 8 ns after. Every copy gets its own 200 ohm source.
.param tref=12n
Vref_m3 ref_m3_src 0 pulse(0 {vdd} {tref} 50p 50p 3.95n 8n)
Rref_m3 ref_m3_src ref_m3 200
Vref_m2 ref_m2_src 0 pulse(0 {vdd} {tref} 50p 50p 3.95n 8n)
Rref_m2 ref_m2_src ref_m2 200
Vref_m1 ref_m1_src 0 pulse(0 {vdd} {tref} 50p 50p 3.95n 8n)
Rref_m1 ref_m1_src ref_m1 200
Vref_m05 ref_m05_src 0 pulse(0 {vdd} {tref} 50p 50p 3.95n 8n)
Rref_m05 ref_m05_src ref_m05 200
Vref_0 ref_0_src 0 pulse(0 {vdd} {tref} 50p 50p 3.95n 8n)
Rref_0 ref_0_src ref_0 200
Vref_p05 ref_p05_src 0 pulse(0 {vdd} {tref} 50p 50p 3.95n 8n)
Rref_p05 ref_p05_src ref_p05 200
Vref_p1 ref_p1_src 0 pulse(0 {vdd} {tref} 50p 50p 3.95n 8n)
Rref_p1 ref_p1_src ref_p1 200
Vref_p2 ref_p2_src 0 pulse(0 {vdd} {tref} 50p 50p 3.95n 8n)
Rref_p2 ref_p2_src ref_p2 200
Vref_p3 ref_p3_src 0 pulse(0 {vdd} {tref} 50p 50p 3.95n 8n)
Rref_p3 ref_p3_src ref_p3 200
Vref_up ref_up_src 0 pulse(0 {vdd} {tref} 50p 50p 3.95n 8n)
Rref_up ref_up_src ref_up 200
Rref_dn off ref_dn 200
Vref_off ref_off_src 0 pulse(0 {vdd} {tref} 50p 50p 3.95n 8n)
Rref_off ref_off_src ref_off 200

* DIV32
* The suffix is the lead of div32 over ref_fll in ns (m for a lag).
Vdiv_m3 div_m3_src 0 pulse(0 {vdd} {tref+3n} 50p 50p 3.95n 8n)
Rdiv_m3 div_m3_src div_m3 200
Vdiv_m2 div_m2_src 0 pulse(0 {vdd} {tref+2n} 50p 50p 3.95n 8n)
Rdiv_m2 div_m2_src div_m2 200
Vdiv_m1 div_m1_src 0 pulse(0 {vdd} {tref+1n} 50p 50p 3.95n 8n)
Rdiv_m1 div_m1_src div_m1 200
Vdiv_m05 div_m05_src 0 pulse(0 {vdd} {tref+0.5n} 50p 50p 3.95n 8n)
Rdiv_m05 div_m05_src div_m05 200
Vdiv_0 div_0_src 0 pulse(0 {vdd} {tref} 50p 50p 3.95n 8n)
Rdiv_0 div_0_src div_0 200
Vdiv_p05 div_p05_src 0 pulse(0 {vdd} {tref-0.5n} 50p 50p 3.95n 8n)
Rdiv_p05 div_p05_src div_p05 200
Vdiv_p1 div_p1_src 0 pulse(0 {vdd} {tref-1n} 50p 50p 3.95n 8n)
Rdiv_p1 div_p1_src div_p1 200
Vdiv_p2 div_p2_src 0 pulse(0 {vdd} {tref-2n} 50p 50p 3.95n 8n)
Rdiv_p2 div_p2_src div_p2 200
Vdiv_p3 div_p3_src 0 pulse(0 {vdd} {tref-3n} 50p 50p 3.95n 8n)
Rdiv_p3 div_p3_src div_p3 200
Rdiv_up off div_up 200
Vdiv_dn div_dn_src 0 pulse(0 {vdd} {tref} 50p 50p 3.95n 8n)
Rdiv_dn div_dn_src div_dn 200
Vdiv_off div_off_src 0 pulse(0 {vdd} {tref+3n} 50p 50p 3.95n 8n)
Rdiv_off div_off_src div_off 200

* BIAS STAND-IN
Ib_m3 ib_m3 0 20u
Ib_m2 ib_m2 0 20u
Ib_m1 ib_m1 0 20u
Ib_m05 ib_m05 0 20u
Ib_0 ib_0 0 20u
Ib_p05 ib_p05 0 20u
Ib_p1 ib_p1 0 20u
Ib_p2 ib_p2 0 20u
Ib_p3 ib_p3 0 20u
Ib_up ib_up 0 20u
Ib_dn ib_dn 0 20u
Ib_off ib_off 0 20u

* CONTROL VOLTAGE
* The held copies sit at vmid. The up and down copies step through the ends of
* the range between reference edges.
Vc_m3 vc_m3 0 0.85
Vc_m2 vc_m2 0 0.85
Vc_m1 vc_m1 0 0.85
Vc_m05 vc_m05 0 0.85
Vc_0 vc_0 0 0.85
Vc_p05 vc_p05 0 0.85
Vc_p1 vc_p1 0 0.85
Vc_p2 vc_p2 0 0.85
Vc_p3 vc_p3 0 0.85
Vc_up vc_up 0 pwl(0 0.4 21n 0.4 22n 0.85 29n 0.85 30n 1.3)
Vc_dn vc_dn 0 pwl(0 0.4 21n 0.4 22n 0.85 29n 0.85 30n 1.3)
Vc_off vc_off 0 0.85

* FLAG CLEAR
* The up and down copies get a second clear after their flags are read.
Vclr_up_src clr_up_src 0 pwl(0 {vdd} 3n {vdd} 3.05n 0 37n 0 37.05n {vdd} 38n {vdd} 38.05n 0)
Rclr_up clr_up_src clr_up 200
Vclr_dn_src clr_dn_src 0 pwl(0 {vdd} 3n {vdd} 3.05n 0 37n 0 37.05n {vdd} 38n {vdd} 38.05n 0)
Rclr_dn clr_dn_src clr_dn 200

* BLOCKS
xm3 ref_m3 div_m3 en clear up_m3 dn_m3 ib_m3 vc_m3 vdd 0 fll
xm2 ref_m2 div_m2 en clear up_m2 dn_m2 ib_m2 vc_m2 vsup 0 fll
xm1 ref_m1 div_m1 en clear up_m1 dn_m1 ib_m1 vc_m1 vsup 0 fll
xm05 ref_m05 div_m05 en clear up_m05 dn_m05 ib_m05 vc_m05 vsup 0 fll
x0 ref_0 div_0 en clear up_0 dn_0 ib_0 vc_0 vsup 0 fll
xp05 ref_p05 div_p05 en clear up_p05 dn_p05 ib_p05 vc_p05 vsup 0 fll
xp1 ref_p1 div_p1 en clear up_p1 dn_p1 ib_p1 vc_p1 vsup 0 fll
xp2 ref_p2 div_p2 en clear up_p2 dn_p2 ib_p2 vc_p2 vsup 0 fll
xp3 ref_p3 div_p3 en clear up_p3 dn_p3 ib_p3 vc_p3 vsup 0 fll
xup ref_up div_up en clr_up up_up dn_up ib_up vc_up vsup 0 fll
xdn ref_dn div_dn en clr_dn up_dn dn_dn ib_dn vc_dn vsup 0 fll
xoff ref_off div_off off clear up_off dn_off ib_off vc_off vsup 0 fll

* FLAG LOADS
* The flags go to a synchroniser flop in the logic, about 200 um away.
xload_up_up up_up 0 0 vsup vsup load_up_up sky130_fd_sc_hd__inv_1
xload_dn_up dn_up 0 0 vsup vsup load_dn_up sky130_fd_sc_hd__inv_1
xload_up_dn up_dn 0 0 vsup vsup load_up_dn sky130_fd_sc_hd__inv_1
xload_dn_dn dn_dn 0 0 vsup vsup load_dn_dn sky130_fd_sc_hd__inv_1
cw_up_up up_up 0 30f $ wire 200 um
cw_dn_up dn_up 0 30f $ wire 200 um
cw_up_dn up_dn 0 30f $ wire 200 um
cw_dn_dn dn_dn 0 30f $ wire 200 um

.tran 5p 42n

* CHARGE PER REFERENCE CYCLE
* Positive charge flows into vctrl. The window is the fourth reference cycle.
.meas tran q_at_m3ns_c integ i(Vc_m3) from=32n to=40n
.meas tran q_at_m2ns_c integ i(Vc_m2) from=32n to=40n
.meas tran q_at_m1ns_c integ i(Vc_m1) from=32n to=40n
.meas tran q_at_m05ns_c integ i(Vc_m05) from=32n to=40n
.meas tran q_at_0ns_c integ i(Vc_0) from=32n to=40n
.meas tran q_at_p05ns_c integ i(Vc_p05) from=32n to=40n
.meas tran q_at_p1ns_c integ i(Vc_p1) from=32n to=40n
.meas tran q_at_p2ns_c integ i(Vc_p2) from=32n to=40n
.meas tran q_at_p3ns_c integ i(Vc_p3) from=32n to=40n
.meas tran q_at_m3ns_fc param='q_at_m3ns_c*1e15'
.meas tran q_at_m2ns_fc param='q_at_m2ns_c*1e15'
.meas tran q_at_m1ns_fc param='q_at_m1ns_c*1e15'
.meas tran q_at_m05ns_fc param='q_at_m05ns_c*1e15'
.meas tran q_at_0ns_fc param='q_at_0ns_c*1e15'
.meas tran q_at_p05ns_fc param='q_at_p05ns_c*1e15'
.meas tran q_at_p1ns_fc param='q_at_p1ns_c*1e15'
.meas tran q_at_p2ns_fc param='q_at_p2ns_c*1e15'
.meas tran q_at_p3ns_fc param='q_at_p3ns_c*1e15'

* DEAD ZONE
* The straight line through the 2 ns and 3 ns points is extended to zero charge on each side.
.meas tran dead_zone_up_ns param='(2 - q_at_m2ns_c*(3 - 2)/(q_at_m3ns_c - q_at_m2ns_c))'
.meas tran dead_zone_dn_ns param='(2 - q_at_p2ns_c*(3 - 2)/(q_at_p3ns_c - q_at_p2ns_c))'
.meas tran dead_zone_ns param='(dead_zone_up_ns + dead_zone_dn_ns)/2'
.meas tran i_up_gain_ua param='(q_at_m3ns_c - q_at_m2ns_c)/1e-9*1e6'
.meas tran i_dn_gain_ua param='(q_at_p2ns_c - q_at_p3ns_c)/1e-9*1e6'

* PUMP CURRENTS
.meas tran i_up_low avg i(Vc_up) from=16n to=19.5n
.meas tran i_up_mid avg i(Vc_up) from=23n to=27.5n
.meas tran i_up_high avg i(Vc_up) from=31n to=35.5n
.meas tran i_dn_low avg i(Vc_dn) from=16n to=19.5n
.meas tran i_dn_mid avg i(Vc_dn) from=23n to=27.5n
.meas tran i_dn_high avg i(Vc_dn) from=31n to=35.5n
.meas tran i_up_ua_low param='i_up_low*1e6'
.meas tran i_up_ua_mid param='i_up_mid*1e6'
.meas tran i_up_ua_high param='i_up_high*1e6'
.meas tran i_dn_ua_low param='-i_dn_low*1e6'
.meas tran i_dn_ua_mid param='-i_dn_mid*1e6'
.meas tran i_dn_ua_high param='-i_dn_high*1e6'
.meas tran mismatch_pct_low param='200*(i_up_ua_low - i_dn_ua_low)/(i_up_ua_low + i_dn_ua_low)'
.meas tran mismatch_pct_mid param='200*(i_up_ua_mid - i_dn_ua_mid)/(i_up_ua_mid + i_dn_ua_mid)'
.meas tran mismatch_pct_high param='200*(i_up_ua_high - i_dn_ua_high)/(i_up_ua_high + i_dn_ua_high)'

* FLAGS
.meas tran up_seen_after_up find v(up_up) at=36.5n
.meas tran dn_seen_after_up find v(dn_up) at=36.5n
.meas tran up_seen_after_dn find v(up_dn) at=36.5n
.meas tran dn_seen_after_dn find v(dn_dn) at=36.5n
.meas tran up_seen_cleared_up find v(up_up) at=41.5n
.meas tran dn_seen_cleared_up find v(dn_up) at=41.5n
.meas tran up_seen_cleared_dn find v(up_dn) at=41.5n
.meas tran dn_seen_cleared_dn find v(dn_dn) at=41.5n

* LEAKAGE AND POWER
* Over two whole reference cycles, so the clock edges' displacement currents cancel.
.meas tran i_leak avg i(Vc_off) from=24n to=40n
.meas tran leak_na param='i_leak*1e9'
.meas tran i_vdd avg i(Vdd) from=32n to=40n
.meas tran i_vdd_ma param='-i_vdd*1e3'
.meas tran power_mw param='-i_vdd*vdd*1e3'

.end
