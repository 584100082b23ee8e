qvco tuning across bank codes and control voltage
.include ../ip/qvco_core.spice
.include ../ip/bank.spice
.include ../ip/qvco.spice

.param coil_q=11
.options method=trap

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vcore vdd vdd_vco 0
Vbp vbp_src 0 0.5
Rbp vbp_src vbp 1k
Vbb vbb_src 0 0
Rbb vbb_src vbb 1k
Ivco ibias 0 20u
Ven en_src 0 {vdd}
Ren en_src en 1k

* CONTROL VOLTAGE AND BANK CODE
* One slot of 12 ns a point, the frequency is taken over the last 2.5 ns of each.
Vctrl vctrl_src 0 pwl(0 0.4 12n 0.4 12.5n 0.85 24n 0.85 24.5n 1.3 36n 1.3 36.5n 1.3 48n 1.3 48.5n 0.85 60n 0.85 60.5n 0.4 72n 0.4 72.5n 0.4 84n 0.4 84.5n 0.75 96n 0.75 96.5n 0.85 108n 0.85 108.5n 0.95 120n 0.95 120.5n 1.3 132n 1.3 132.5n 1.3 144n 1.3 144.5n 0.85 156n 0.85 156.5n 0.4)
Rctrl vctrl_src vctrl 1k
Vb0 b0_src 0 pwl(0 0 12n 0 12.5n 0 24n 0 24.5n 0 36n 0 36.5n {vdd} 48n {vdd} 48.5n {vdd} 60n {vdd} 60.5n {vdd} 72n {vdd} 72.5n 0 84n 0 84.5n 0 96n 0 96.5n 0 108n 0 108.5n 0 120n 0 120.5n 0 132n 0 132.5n {vdd} 144n {vdd} 144.5n {vdd} 156n {vdd} 156.5n {vdd})
Rb0 b0_src b0 1k
Vb1 b1_src 0 pwl(0 0 12n 0 12.5n 0 24n 0 24.5n 0 36n 0 36.5n {vdd} 48n {vdd} 48.5n {vdd} 60n {vdd} 60.5n {vdd} 72n {vdd} 72.5n 0 84n 0 84.5n 0 96n 0 96.5n 0 108n 0 108.5n 0 120n 0 120.5n 0 132n 0 132.5n {vdd} 144n {vdd} 144.5n {vdd} 156n {vdd} 156.5n {vdd})
Rb1 b1_src b1 1k
Vb2 b2_src 0 pwl(0 0 12n 0 12.5n 0 24n 0 24.5n 0 36n 0 36.5n {vdd} 48n {vdd} 48.5n {vdd} 60n {vdd} 60.5n {vdd} 72n {vdd} 72.5n 0 84n 0 84.5n 0 96n 0 96.5n 0 108n 0 108.5n 0 120n 0 120.5n 0 132n 0 132.5n {vdd} 144n {vdd} 144.5n {vdd} 156n {vdd} 156.5n {vdd})
Rb2 b2_src b2 1k
Vb3 b3_src 0 pwl(0 0 12n 0 12.5n 0 24n 0 24.5n 0 36n 0 36.5n {vdd} 48n {vdd} 48.5n {vdd} 60n {vdd} 60.5n {vdd} 72n {vdd} 72.5n 0 84n 0 84.5n 0 96n 0 96.5n 0 108n 0 108.5n 0 120n 0 120.5n 0 132n 0 132.5n {vdd} 144n {vdd} 144.5n {vdd} 156n {vdd} 156.5n {vdd})
Rb3 b3_src b3 1k
Vb4 b4_src 0 pwl(0 0 12n 0 12.5n 0 24n 0 24.5n 0 36n 0 36.5n {vdd} 48n {vdd} 48.5n {vdd} 60n {vdd} 60.5n {vdd} 72n {vdd} 72.5n 0 84n 0 84.5n 0 96n 0 96.5n 0 108n 0 108.5n 0 120n 0 120.5n 0 132n 0 132.5n {vdd} 144n {vdd} 144.5n {vdd} 156n {vdd} 156.5n {vdd})
Rb4 b4_src b4 1k
Vb5 b5_src 0 pwl(0 0 12n 0 12.5n 0 24n 0 24.5n 0 36n 0 36.5n 0 48n 0 48.5n 0 60n 0 60.5n 0 72n 0 72.5n {vdd} 84n {vdd} 84.5n {vdd} 96n {vdd} 96.5n {vdd} 108n {vdd} 108.5n {vdd} 120n {vdd} 120.5n {vdd} 132n {vdd} 132.5n {vdd} 144n {vdd} 144.5n {vdd} 156n {vdd} 156.5n {vdd})
Rb5 b5_src b5 1k

* QVCO AND ITS LOADS
xvco ti_p ti_n tq_p tq_n vctrl vbp vbb ibias en b0 b1 b2 b3 b4 b5 vdd_vco 0 qvco
* Each buffer input is stood in for by its own kit capacitors: 30 fF into 50 fF (CML gate) and 40 fF into the
* first inverter, about 25 fF a side. The real buffers triple the run time here and are used in the qvco bench.
xli_p1 ti_p gi_p sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87
xli_p2 gi_p 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xli_p3 ti_p 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xli_n1 ti_n gi_n sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87
xli_n2 gi_n 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xli_n3 ti_n 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xlq_p1 tq_p gq_p sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87
xlq_p2 gq_p 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xlq_p3 tq_p 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xlq_n1 tq_n gq_n sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87
xlq_n2 gq_n 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xlq_n3 tq_n 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
cw_ti_p ti_p 0 10f ; wire 100 um to the buffer
cw_ti_n ti_n 0 10f ; wire 100 um
cw_tq_p tq_p 0 10f ; wire 100 um
cw_tq_n tq_n 0 10f ; wire 100 um

* START KICK
* Differential current pulses, Q a quarter period after I, start the cores in the right sequence.
Iki ti_n ti_p pulse(0 2m 20p 10p 10p 20p 1)
Ikq tq_n tq_p pulse(0 2m 82.5p 10p 10p 20p 1)

.control
set num_threads=1
tran 5p 170n

* FREQUENCY AT EACH POINT
let vi = v(ti_p) - v(ti_n)
meas tran per_c0_v040 trig vi val=0 td=9.5n rise=1 targ vi val=0 td=9.5n rise=11
meas tran per_c0_v085 trig vi val=0 td=21.5n rise=1 targ vi val=0 td=21.5n rise=11
meas tran per_c0_v130 trig vi val=0 td=33.5n rise=1 targ vi val=0 td=33.5n rise=11
meas tran per_c31_v130 trig vi val=0 td=45.5n rise=1 targ vi val=0 td=45.5n rise=11
meas tran per_c31_v085 trig vi val=0 td=57.5n rise=1 targ vi val=0 td=57.5n rise=11
meas tran per_c31_v040 trig vi val=0 td=69.5n rise=1 targ vi val=0 td=69.5n rise=11
meas tran per_c32_v040 trig vi val=0 td=81.5n rise=1 targ vi val=0 td=81.5n rise=11
meas tran per_c32_v075 trig vi val=0 td=93.5n rise=1 targ vi val=0 td=93.5n rise=11
meas tran per_c32_v085 trig vi val=0 td=105.5n rise=1 targ vi val=0 td=105.5n rise=11
meas tran per_c32_v095 trig vi val=0 td=117.5n rise=1 targ vi val=0 td=117.5n rise=11
meas tran per_c32_v130 trig vi val=0 td=129.5n rise=1 targ vi val=0 td=129.5n rise=11
meas tran per_c63_v130 trig vi val=0 td=141.5n rise=1 targ vi val=0 td=141.5n rise=11
meas tran per_c63_v085 trig vi val=0 td=153.5n rise=1 targ vi val=0 td=153.5n rise=11
meas tran per_c63_v040 trig vi val=0 td=165.5n rise=1 targ vi val=0 td=165.5n rise=11
let f_c0_v040_ghz = 10e-9/per_c0_v040
print f_c0_v040_ghz
let f_c0_v085_ghz = 10e-9/per_c0_v085
print f_c0_v085_ghz
let f_c0_v130_ghz = 10e-9/per_c0_v130
print f_c0_v130_ghz
let f_c31_v130_ghz = 10e-9/per_c31_v130
print f_c31_v130_ghz
let f_c31_v085_ghz = 10e-9/per_c31_v085
print f_c31_v085_ghz
let f_c31_v040_ghz = 10e-9/per_c31_v040
print f_c31_v040_ghz
let f_c32_v040_ghz = 10e-9/per_c32_v040
print f_c32_v040_ghz
let f_c32_v075_ghz = 10e-9/per_c32_v075
print f_c32_v075_ghz
let f_c32_v085_ghz = 10e-9/per_c32_v085
print f_c32_v085_ghz
let f_c32_v095_ghz = 10e-9/per_c32_v095
print f_c32_v095_ghz
let f_c32_v130_ghz = 10e-9/per_c32_v130
print f_c32_v130_ghz
let f_c63_v130_ghz = 10e-9/per_c63_v130
print f_c63_v130_ghz
let f_c63_v085_ghz = 10e-9/per_c63_v085
print f_c63_v085_ghz
let f_c63_v040_ghz = 10e-9/per_c63_v040
print f_c63_v040_ghz
let kvco_mhz_per_v = (f_c32_v095_ghz - f_c32_v075_ghz)*1e3/0.2
print kvco_mhz_per_v

* AMPLITUDES AND CURRENT AT CODE 32, 0.85 V
let vt = v(xvco.i_p) - v(xvco.i_n)
meas tran tap_amp_v max vi from=105.5n to=108n
meas tran tank_amp_v max vt from=105.5n to=108n
meas tran i_core avg i(Vcore) from=105.5n to=108n
let tap_ratio = tap_amp_v/tank_amp_v
let i_core_ma = i_core*1e3
print tap_amp_v
print tank_amp_v
print tap_ratio
print i_core_ma
.endc
.end
