helper pump charge against the phase lead or lag of div32
.include ../../ip/fll.spice
.include ../../ip/bias.spice

* ref_fll rises at 12 ns and every 8 ns after. div32 runs 0.75 ns longer than
* a reference period, so its lead falls by 0.75 ns a cycle, from +3 ns at the
* 12 ns edge to -3 ns at the 76 ns edge. Both stop after ten pulses, once the
* sweep has been read, while the flag copies below run on.
Vdd vdd 0 {vdd}
Ven_src en_src 0 {vdd}
Ren en_src en 200
Vref_src ref_src 0 pulse(0 {vdd} 12n 50p 50p 3.95n 8n 10)
Rref ref_src ref_fll 200
cw_ref_fll ref_fll 0 10f
Vdiv_src div_src 0 pulse(0 {vdd} 9n 50p 50p 3.95n 8.75n 10)
Rdiv div_src div32 200
cw_div32 div32 0 20f
Vclear_src clear_src 0 pwl(0 {vdd} 8n {vdd} 8.05n 0)
Rclear clear_src clear 200
xbias en ibias_vco ibias_obi ibias_obq ibias_pump ibias_fll vbp vbb vmid vref vdd 0 bias
rvco ibias_vco vdd 60k
robi ibias_obi vdd 60k
robq ibias_obq vdd 60k
rpump ibias_pump vdd 60k
cmid vmid 0 12p
cw_ibias_fll ibias_fll 0 30f
xfll ref_fll div32 en clear up_seen dn_seen ibias_fll vctrl vdd 0 fll
xload_up 0 up_seen 0 0 vdd vdd load_up sky130_fd_sc_hd__dfxtp_1
xload_dn 0 dn_seen 0 0 vdd vdd load_dn sky130_fd_sc_hd__dfxtp_1
Vctrl vctrl 0 0.85

* FLAG THRESHOLD
* Two more copies find the shortest timing error that sets a flag. In each,
* the first edge comes every 4 ns from 10 ns on and the second follows it by
* 0.45 ns plus 40 ps a cycle, up to 1.45 ns. The flags are read 3.3 ns after
* the first edge and cleared from 3.4 to 3.85 ns, before the next one. A 20 uA
* sink stands in for the bias block, which has one helper output. The first
* cycle sets the flags from an unknown state and is not read.
Vclear_flag_src clear_flag_src 0 pulse(0 {vdd} 13.4n 50p 50p 0.4n 4n)
Rclear_flag clear_flag_src clear_flag 200
Vref_up_src ref_up_src 0 pulse(0 {vdd} 10n 50p 50p 1.95n 4n)
Rref_up ref_up_src ref_up 200
Vdiv_up_src div_up_src 0 pulse(0 {vdd} 10.45n 50p 50p 1.95n 4.04n)
Rdiv_up div_up_src div_up 200
Ib_up ib_up 0 20u
Vctrl_up vctrl_up 0 0.85
xfll_up ref_up div_up en clear_flag up_seen_up dn_seen_up ib_up vctrl_up vdd 0 fll
xload_up_up 0 up_seen_up 0 0 vdd vdd load_up_up sky130_fd_sc_hd__dfxtp_1
xload_up_dn 0 dn_seen_up 0 0 vdd vdd load_up_dn sky130_fd_sc_hd__dfxtp_1
Vdiv_dn_src div_dn_src 0 pulse(0 {vdd} 10n 50p 50p 1.95n 4n)
Rdiv_dn div_dn_src div_dn 200
Vref_dn_src ref_dn_src 0 pulse(0 {vdd} 10.45n 50p 50p 1.95n 4.04n)
Rref_dn ref_dn_src ref_dn 200
Ib_dn ib_dn 0 20u
Vctrl_dn vctrl_dn 0 0.85
xfll_dn ref_dn div_dn en clear_flag up_seen_dn dn_seen_dn ib_dn vctrl_dn vdd 0 fll
xload_dn_up 0 up_seen_dn 0 0 vdd vdd load_dn_up sky130_fd_sc_hd__dfxtp_1
xload_dn_dn 0 dn_seen_dn 0 0 vdd vdd load_dn_dn sky130_fd_sc_hd__dfxtp_1

* Only charge, flags and input edges are read. 50 ps steps read the pump
* currents and dead zone within 1.2 % of 20 ps steps at tt, and at ss the
* currents within 1.6 % and the dead zone within 1 ps of 20 ps steps of the
* charge sweep alone.
.tran 50p 114.025n 0 50p

.control
set num_threads=1
run
let charge = integ(i(Vctrl))
let charge_up = integ(i(Vctrl_up))
let charge_dn = integ(i(Vctrl_dn))
set wr_singlescale
set wr_vecnames
wrdata fll.table v(ref_fll) v(div32) charge v(ref_up) v(div_up) v(up_seen_up) v(dn_seen_up) charge_up v(ref_dn) v(div_dn) v(up_seen_dn) v(dn_seen_dn) charge_dn
.endc
.end
