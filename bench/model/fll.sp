helper pump charge against the phase lead or lag of div32
.include ../../ip/fll.spice
.include ../../ip/bias.spice

* ref_fll rises at 12 ns and every 8 ns after. div32 runs 0.75 ns longer than
* a reference period, so its lead falls by 0.75 ns a cycle, from +3 ns at the
* 12 ns edge to -3 ns at the 76 ns edge.
Vdd vdd 0 {vdd}
Ven_src en_src 0 {vdd}
Ren en_src en 200
Vref_src ref_src 0 pulse(0 {vdd} 12n 50p 50p 3.95n 8n)
Rref ref_src ref_fll 200
cw_ref_fll ref_fll 0 10f
Vdiv_src div_src 0 pulse(0 {vdd} 9n 50p 50p 3.95n 8.75n)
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

* Only charge and input edges are read. 50 ps steps read the pump currents
* and dead zone within 1.2 % of 20 ps steps at tt.
.tran 50p 88.025n 0 50p

.control
set num_threads=1
run
let charge = integ(i(Vctrl))
set wr_singlescale
set wr_vecnames
wrdata fll.table v(ref_fll) v(div32) charge
.endc
.end
