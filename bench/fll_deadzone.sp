fll dead zone, pump currents, activity flags and leakage
.include ../ip/fll.spice
.options method=trap

* SUPPLIES
* xsweep alone draws from Vdd. The other two copies share Vsup.
Vdd vdd 0 {vdd}
Vsup vsup 0 {vdd}
Ven_src en_src 0 {vdd}
Ren en_src en 200
Voff off 0 0

* PHASE SWEEP
* ref_fll rises at 12 ns and every 8 ns after. div32 runs 0.75 ns longer than a
* reference period, so its lead falls by 0.75 ns a cycle, from +3 ns at the
* 28 ns edge to -3 ns at the 92 ns edge. The detector resets in every cycle,
* so each cycle delivers the charge of a fixed lead.
Vref_sweep ref_sweep_src 0 pulse(0 {vdd} 12n 50p 50p 3.95n 8n)
Rref_sweep ref_sweep_src ref_sweep 200
Vdiv_sweep div_sweep_src 0 pulse(0 {vdd} 7.5n 50p 50p 3.95n 8.75n)
Rdiv_sweep div_sweep_src div_sweep 200
Vclear_sweep clear_sweep_src 0 pwl(0 {vdd} 8n {vdd} 8.05n 0)
Rclear_sweep clear_sweep_src clear_sweep 200
Ib_sweep ib_sweep 0 20u
Vc_sweep vc_sweep 0 0.85
xsweep ref_sweep div_sweep en clear_sweep up_sweep dn_sweep ib_sweep vc_sweep vdd 0 fll

* UP-ONLY THEN DOWN-ONLY RUN
* The coincident edges at 4 ns put the detector in a known state. ref_fll then
* rises once at 12 ns, which leaves UP asserted, and div32 rises at 40 ns, which
* resets it, and again at 48 ns, which leaves DN asserted. vctrl is stepped
* through the range between edges in each half.
Vref_run ref_run_src 0 pwl(0 0 4n 0 4.05n {vdd} 8n {vdd} 8.05n 0 12n 0 12.05n {vdd} 16n {vdd} 16.05n 0)
Rref_run ref_run_src ref_run 200
Vdiv_run div_run_src 0 pwl(0 0 4n 0 4.05n {vdd} 8n {vdd} 8.05n 0 40n 0 40.05n {vdd} 44n {vdd} 44.05n 0 48n 0 48.05n {vdd} 52n {vdd} 52.05n 0)
Rdiv_run div_run_src div_run 200
Vclear_run clear_run_src 0 pwl(0 {vdd} 8n {vdd} 8.05n 0 35n 0 35.05n {vdd} 36n {vdd} 36.05n 0 71n 0 71.05n {vdd} 72n {vdd} 72.05n 0)
Rclear_run clear_run_src clear_run 200
Ib_run ib_run 0 20u
Vc_run vc_run 0 pwl(0 0.4 19.5n 0.4 20.5n 0.85 26.5n 0.85 27.5n 1.3 55.5n 1.3 56.5n 0.85 62.5n 0.85 63.5n 0.4)
xrun ref_run div_run en clear_run up_run dn_run ib_run vc_run vsup 0 fll

* FLAG LOADS
* Each flag goes to a synchroniser flop in the logic, about 200 um away.
xload_up off up_run 0 0 vsup vsup load_up sky130_fd_sc_hd__dfxtp_1
xload_dn off dn_run 0 0 vsup vsup load_dn sky130_fd_sc_hd__dfxtp_1
cw_up up_run 0 30f $ wire 200 um
cw_dn dn_run 0 30f $ wire 200 um

* DISABLED
* Clocks keep running into the disabled copy, as they do after lock.
Vref_off ref_off_src 0 pulse(0 {vdd} 12n 50p 50p 3.95n 8n)
Rref_off ref_off_src ref_off 200
Vdiv_off div_off_src 0 pulse(0 {vdd} 15n 50p 50p 3.95n 8n)
Rdiv_off div_off_src div_off 200
Ib_off ib_off 0 20u
Vc_off vc_off 0 0.85
xoff ref_off div_off off off up_off dn_off ib_off vc_off vsup 0 fll

.tran 20p 96.01n

* CHARGE PER REFERENCE CYCLE
* Positive charge flows into vctrl. Each window is centred on its ref_fll edge.
.meas tran q_p3 integ i(Vc_sweep) from=24n to=32n
.meas tran q_p2p25 integ i(Vc_sweep) from=32n to=40n
.meas tran q_p1p5 integ i(Vc_sweep) from=40n to=48n
.meas tran q_p0p75 integ i(Vc_sweep) from=48n to=56n
.meas tran q_0 integ i(Vc_sweep) from=56n to=64n
.meas tran q_m0p75 integ i(Vc_sweep) from=64n to=72n
.meas tran q_m1p5 integ i(Vc_sweep) from=72n to=80n
.meas tran q_m2p25 integ i(Vc_sweep) from=80n to=88n
.meas tran q_m3 integ i(Vc_sweep) from=88n to=96n
.meas tran q_at_m3ns_fc param='q_m3*1e15'
.meas tran q_at_m2p25ns_fc param='q_m2p25*1e15'
.meas tran q_at_m1p5ns_fc param='q_m1p5*1e15'
.meas tran q_at_m0p75ns_fc param='q_m0p75*1e15'
.meas tran q_at_0ns_fc param='q_0*1e15'
.meas tran q_at_p0p75ns_fc param='q_p0p75*1e15'
.meas tran q_at_p1p5ns_fc param='q_p1p5*1e15'
.meas tran q_at_p2p25ns_fc param='q_p2p25*1e15'
.meas tran q_at_p3ns_fc param='q_p3*1e15'

* DEAD ZONE
* The line through the 2.25 ns and 3 ns points is extended to zero charge on each side.
.meas tran dead_zone_up_ns param='2.25 - 0.75*q_m2p25/(q_m3 - q_m2p25)'
.meas tran dead_zone_dn_ns param='2.25 - 0.75*q_p2p25/(q_p3 - q_p2p25)'
.meas tran dead_zone_ns param='(dead_zone_up_ns + dead_zone_dn_ns)/2'
* At zero lead both detector outputs last one reset delay, and a pulse must
* outlast the dead zone plus that delay to reach the pump.
.meas tran reset_pulse_ns_s trig v(xsweep.up) val={vdd/2} rise=1 td=56n targ v(xsweep.up) val={vdd/2} fall=1 td=56n
.meas tran reset_pulse_ns param='reset_pulse_ns_s*1e9'
.meas tran blanking_ns param='dead_zone_ns + reset_pulse_ns'
.meas tran i_up_slope_ua param='(q_m3 - q_m2p25)/0.75e-9*1e6'
.meas tran i_dn_slope_ua param='(q_p2p25 - q_p3)/0.75e-9*1e6'

* PUMP CURRENTS
.meas tran i_up_low avg i(Vc_run) from=14.5n to=19n
.meas tran i_up_mid avg i(Vc_run) from=21.5n to=26n
.meas tran i_up_high avg i(Vc_run) from=28.5n to=33n
.meas tran i_dn_high avg i(Vc_run) from=50.5n to=55n
.meas tran i_dn_mid avg i(Vc_run) from=57.5n to=62n
.meas tran i_dn_low avg i(Vc_run) from=64.5n to=69n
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
.meas tran up_seen_after_up find v(up_run) at=34n
.meas tran dn_seen_after_up find v(dn_run) at=34n
.meas tran up_seen_cleared_up find v(up_run) at=38n
.meas tran dn_seen_cleared_up find v(dn_run) at=38n
.meas tran up_seen_after_dn find v(up_run) at=70n
.meas tran dn_seen_after_dn find v(dn_run) at=70n
.meas tran up_seen_cleared_dn find v(up_run) at=74n
.meas tran dn_seen_cleared_dn find v(dn_run) at=74n

* LEAKAGE AND POWER
* Leakage is averaged over whole reference cycles, so the clock edges'
* displacement currents cancel. Power is taken in the cycle at -3 ns.
.meas tran i_leak avg i(Vc_off) from=24n to=88n
.meas tran leak_na param='i_leak*1e9'
.meas tran i_vdd avg i(Vdd) from=88n to=96n
.meas tran i_vdd_ma param='-i_vdd*1e3'
.meas tran power_mw param='-i_vdd*vdd*1e3'

.end
