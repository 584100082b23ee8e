refpath sampling edge, pump pulse and logic clock
.include ../ip/refpath.spice
.include ../ip/sspd.spice

* SUPPLIES
* x1 alone draws from Vdd. The loads and the two phase copies have their own supply.
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Vcopy vcopy 0 {vdd}
Vcm cm 0 1.4
Ven en 0 pwl(0 {vdd} 34n {vdd} 34.1n 0)

* REFERENCE AND DIV4
* Every copy gets its own 200 ohm source, so the copies never load each other's edges.
Vref1 ref1_src 0 pulse(0 {vdd} 1n 50p 50p 3.95n 8n)
Rref1 ref1_src ref1 200
Vref2 ref2_src 0 pulse(0 {vdd} 1n 50p 50p 3.95n 8n)
Rref2 ref2_src ref2 200
Vref3 ref3_src 0 pulse(0 {vdd} 1n 50p 50p 3.95n 8n)
Rref3 ref3_src ref3 200

Vdiv1 div1_src 0 pulse(0 {vdd} 0.13n 30p 30p 470p 1n)
Rdiv1 div1_src div1 200
Vdiv2 div2_src 0 pulse(0 {vdd} 0.46n 30p 30p 470p 1n)
Rdiv2 div2_src div2 200
Vdiv3 div3_src 0 pulse(0 {vdd} 0.79n 30p 30p 470p 1n)
Rdiv3 div3_src div3 200

* BLOCKS
x1 ref1 div1 en smp1 pulse1 ref_fll1 clk1 vdd 0 refpath
x2 ref2 div2 en smp2 pulse2 ref_fll2 clk2 vcopy 0 refpath
x3 ref3 div3 en smp3 pulse3 ref_fll3 clk3 vcopy 0 refpath

* LOADS OF X1
* smp: the I sampler and the dummy Q sampler
xsi cm cm smp1 hold_ip hold_in vload 0 sspd
xsq cm cm smp1 hold_qp hold_qn vload 0 sspd
cw_smp1 smp1 0 10f ; wire 100 um
* pulse: the sampling pump's input gate, which is all that sspump puts on it
xpl pulse1 vload 0 0 vload vload pump_on1 sky130_fd_sc_hd__nand2_4
cw_pulse1 pulse1 0 5f ; wire 50 um
* ref_fll: one clock pin of the helper's PFD
xfl ref_fll1 vload vload 0 0 vload vload fll_q sky130_fd_sc_hd__dfrtp_1
cw_ref_fll1 ref_fll1 0 10f ; wire 100 um
* clk: root buffer of the logic clock tree
xcl clk1 0 0 vload vload clk_root sky130_fd_sc_hd__clkbuf_8
cw_clk1 clk1 0 30f ; wire 300 um

* LOADS OF THE PHASE COPIES
xs2i cm cm smp2 h2ip h2in vcopy 0 sspd
xs2q cm cm smp2 h2qp h2qn vcopy 0 sspd
cw_smp2 smp2 0 10f ; wire 100 um
xp2l pulse2 vcopy 0 0 vcopy vcopy pump_on2 sky130_fd_sc_hd__nand2_4
cw_pulse2 pulse2 0 5f ; wire 50 um
xs3i cm cm smp3 h3ip h3in vcopy 0 sspd
xs3q cm cm smp3 h3qp h3qn vcopy 0 sspd
cw_smp3 smp3 0 10f ; wire 100 um
xp3l pulse3 vcopy 0 0 vcopy vcopy pump_on3 sky130_fd_sc_hd__nand2_4
cw_pulse3 pulse3 0 5f ; wire 50 um

.options method=trap
.tran 2p 72.005n 0 10p

* EDGES, ENABLED
* The reference edge at 17 ns is measured, after two cycles of settling.
.meas tran smp_delay_s trig v(ref1) val={vdd/2} rise=1 td=16n targ v(smp1) val={vdd/2} fall=1 td=16n
.meas tran smp_width_s trig v(smp1) val={vdd/2} rise=1 td=16n targ v(smp1) val={vdd/2} fall=1 td=16n
.meas tran smp_fall_s trig v(smp1) val={0.9*vdd} fall=1 td=16n targ v(smp1) val={0.1*vdd} fall=1 td=16n
.meas tran pulse_start_s trig v(smp1) val={vdd/2} fall=1 td=16n targ v(pulse1) val={vdd/2} rise=1 td=16n
.meas tran pulse_width_s trig v(pulse1) val={vdd/2} rise=1 td=16n targ v(pulse1) val={vdd/2} fall=1 td=16n
.meas tran div4_period_s trig v(div1) val={vdd/2} rise=1 td=16n targ v(div1) val={vdd/2} rise=2 td=16n
.meas tran clk_period_s trig v(clk1) val={vdd/2} rise=1 td=16n targ v(clk1) val={vdd/2} rise=2 td=16n
.meas tran ref_fll_delay_s trig v(ref1) val={vdd/2} rise=1 td=16n targ v(ref_fll1) val={vdd/2} rise=1 td=16n
.meas tran i_vdd_a avg i(Vdd) from=17n to=33n

.meas tran smp_delay_ns param='smp_delay_s*1e9'
.meas tran smp_width_ns param='smp_width_s*1e9'
.meas tran smp_fall_ps param='smp_fall_s*1e12'
.meas tran pulse_start_ns param='pulse_start_s*1e9'
.meas tran pulse_width_ns param='pulse_width_s*1e9'
.meas tran pulse_error_ps param='(pulse_width_s-div4_period_s)*1e12'
.meas tran clk_period_ns param='clk_period_s*1e9'
.meas tran ref_fll_delay_ps param='ref_fll_delay_s*1e12'
.meas tran i_vdd_ma param='-i_vdd_a*1e3'
.meas tran power_mw param='-i_vdd_a*1e3*vdd'

* DIV4 PHASE
* The copies see div4 0.33 ns and 0.66 ns later than x1.
.meas tran pulse_start_b_s trig v(smp2) val={vdd/2} fall=1 td=16n targ v(pulse2) val={vdd/2} rise=1 td=16n
.meas tran pulse_width_b_s trig v(pulse2) val={vdd/2} rise=1 td=16n targ v(pulse2) val={vdd/2} fall=1 td=16n
.meas tran pulse_start_c_s trig v(smp3) val={vdd/2} fall=1 td=16n targ v(pulse3) val={vdd/2} rise=1 td=16n
.meas tran pulse_width_c_s trig v(pulse3) val={vdd/2} rise=1 td=16n targ v(pulse3) val={vdd/2} fall=1 td=16n
.meas tran pulse_start_b_ns param='pulse_start_b_s*1e9'
.meas tran pulse_width_b_ns param='pulse_width_b_s*1e9'
.meas tran pulse_error_b_ps param='(pulse_width_b_s-div4_period_s)*1e12'
.meas tran pulse_start_c_ns param='pulse_start_c_s*1e9'
.meas tran pulse_width_c_ns param='pulse_width_c_s*1e9'
.meas tran pulse_error_c_ps param='(pulse_width_c_s-div4_period_s)*1e12'

* DISABLED
* en falls at 34 ns. smp and pulse must stay low and clk must keep running.
.meas tran smp_off_v max v(smp1) from=37n to=72n
.meas tran pulse_off_v max v(pulse1) from=37n to=72n
.meas tran clk_off_period_s trig v(clk1) val={vdd/2} rise=1 td=38n targ v(clk1) val={vdd/2} rise=2 td=38n
.meas tran i_off_a avg i(Vdd) from=41n to=57n
.meas tran clk_off_period_ns param='clk_off_period_s*1e9'
.meas tran i_off_ua param='-i_off_a*1e6'

.control
set num_threads=1
.endc
.end
