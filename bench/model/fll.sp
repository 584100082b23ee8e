helper pump charge against the phase lead or lag of div32
.include ../../ip/fll.spice
.include ../../ip/bias.spice

* CHARGE SWEEP
* ref_fll rises at 12 ns and every 8 ns after. div32 runs 0.75 ns longer than
* a reference period, so its lead falls by 0.75 ns a cycle, from +3 ns at the
* 12 ns edge to -3 ns at the 76 ns edge. Both stop after ten pulses, once the
* sweep has been read.
*
* FLAG THRESHOLD
* The same copy then finds the shortest timing error that sets each flag. The
* first edge comes every 4 ns, from ref_fll at 96 ns for up_seen and from div32
* at 200 ns for dn_seen, and the second follows it by 0.45 ns plus 40 ps a
* cycle, up to 1.45 ns. The flags are read 3.3 ns after the first edge and
* cleared from 3.4 to 3.85 ns, before the next one. The first cycle of each
* sweep starts from the state the one before left and is not read.
* Three copies in one deck cost 123 s of CPU time at tt, since every step
* loaded all of them at the union of their edges. One copy run through all
* three sweeps takes about half that.
Vdd vdd 0 {vdd}
Ven_src en_src 0 {vdd}
Ren en_src en 200
Vref_sweep ref_src ref_up pulse(0 {vdd} 12n 50p 50p 3.95n 8n 10)
Vref_up ref_up ref_dn pulse(0 {vdd} 96n 50p 50p 1.95n 4n 26)
Vref_dn ref_dn 0 pulse(0 {vdd} 200.45n 50p 50p 1.95n 4.04n 26)
Rref ref_src ref_fll 200
cw_ref_fll ref_fll 0 10f
Vdiv_sweep div_src div_up pulse(0 {vdd} 9n 50p 50p 3.95n 8.75n 10)
Vdiv_up div_up div_dn pulse(0 {vdd} 96.45n 50p 50p 1.95n 4.04n 26)
Vdiv_dn div_dn 0 pulse(0 {vdd} 200n 50p 50p 1.95n 4n 26)
Rdiv div_src div32 200
cw_div32 div32 0 20f
Vclear_start clear_src clear_flag pwl(0 {vdd} 8n {vdd} 8.05n 0)
Vclear_flag clear_flag 0 pulse(0 {vdd} 99.4n 50p 50p 0.4n 4n 52)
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

* Only charge, flags and input edges are read. 50 ps steps read the pump
* currents and dead zone within 1.2 % of 20 ps steps at tt, and at ss the
* currents within 1.6 % and the dead zone within 1 ps of 20 ps steps of the
* charge sweep alone.
.tran 50p 304.025n 0 50p

.control
set num_threads=1
run
let charge = integ(i(Vctrl))
set wr_singlescale
set wr_vecnames
wrdata fll.table v(ref_fll) v(div32) charge v(up_seen) v(dn_seen)
.endc
.end
