.subckt qvco_core ti_p ti_n tq_p tq_n i_p i_n q_p q_n vctrl vbp vbb ibias en vdd vss

* TAIL MIRROR AND ENABLE
* The enable opens the tail drains and leaves the mirror gate biased. Pulling the gate to vdd
* instead left 3 pF for ibias to discharge, and the tails took about 100 ns to turn on.
* The switch gates fall slowly, so the step of the taps at turn-on does not kick the bodies.
xmd ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 20 uA diode
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weak, the tails ramp over about 15 ns

* TAIL GATE FILTER
* The diode's noise and the bias line's are mirrored 150 times into the tails, so the tail gates
* sit behind a low-pass. xbf shorts its resistor while the core is off and for 190 to 360 ns after
* enable, so that the line's start and the kick of the tails' turn-on settle through the diode
* and not through the filter's 1.1 us. A capacitor beside the tails' own gates would slow the
* line's start, which moves them on the 20 uA of the bias output.
* The bypass gate is held at vdd by an inverter on the timer en_slow and falls only once the
* timer crosses its threshold. When the bias starts with the core, the line takes some 300 ns
* at ss and -40 C to come down from vdd, and a bypass gate that decayed from the start left
* the tail gates behind on the filter.
xrf ibias tgate vss sky130_fd_pr__res_xhigh_po_0p35 l=50 ; 370 kohm, pole near 140 kHz with the tails' 3 pF of gate
xbf ibias byp tgate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; carries the line's 20 uA while the tails' gates slew
xbp byp en_slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long, little crowbar current on the slow input
xbn byp en_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpe en_slow enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; closes the bypass at once when the core turns off
xre en en_slow vss sky130_fd_pr__res_xhigh_po_0p35 l=40 ; 300 kohm, with xce the bypass opens near 0.7 RC after enable
xce en_slow vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF

* VARACTOR GATE BIAS
* The divider is switched at its top, so the gates sit at vss while the core is off and rise
* with the tank at enable. Held at vdd while off, they were kicked above 1.95 V by the tank's
* common-mode step.
* The varactors sit in p-wells of their own in the deep n-well, held at vvb, because a gate
* swinging 0.57 V above its tap can't be held under 1.95 V against a body at vss and still
* tune the top of the control range. The three taps spread the units over it.
xdsw dtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; 0.15 kohm, 1% of the divider
xrd1 dtop vb3 vss sky130_fd_pr__res_high_po w=0.69 l=1.55 ; 0.8 kohm, vb3 = 0.96 vdd
xrd2 vb3 vb2 vss sky130_fd_pr__res_high_po w=0.69 l=6.2 ; 3.2 kohm, vb2 = 0.80 vdd
xrd3 vb2 vb1 vss sky130_fd_pr__res_high_po w=0.69 l=7.0 ; 3.6 kohm, vb1 = 0.62 vdd
xrd4 vb1 vvb vss sky130_fd_pr__res_high_po w=0.69 l=15.5 ; 8 kohm, vvb = 0.22 vdd, at vctrl's lowest 0.40 V, so the wells stay off
xrd5 vvb vss vss sky130_fd_pr__res_high_po w=0.69 l=8.5 ; 4.4 kohm

* PMOS GATE BIAS
* The gate resistors return to pgb, held at vss while the core is off, so that the PMOS gates land
* near vbp after the tank common mode steps up by about 0.65 V at enable. Returned to vbp, the
* gates sat near 0.87 V for tens of nanoseconds, which keeps the PMOS off at ss and -40 C.
xpsw vbp en pgb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; no dc current, 0.4 V overdrive at 0.5 V
xpcl pgb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2 kohm, small against the 7 kohm of the four gate resistors

* CORE I

* nmos pair, drains on the taps, gates on the far tank node
* The gates of both pairs are taken from the tank, which the coil shorts at DC. The taps
* have no differential DC path, and pairs cross-coupled there latch.
xmn_ip ti_p i_n vss bd_ip sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=46.4 as=46.4 pd=178.6 ps=178.6 ; moderate inversion at 1.5 mA, ss start-up gain above 2
xmn_in ti_n i_p vss bd_in sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=46.4 as=46.4 pd=178.6 ps=178.6


* class-c pmos pair
xmp_ip ti_p pg_ip cs_i pb_ip sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=69.6 as=69.6 pd=267.8 ps=267.8 ; 1.5 mA at start-up with vbp at 0.5 V, gm for the ss start-up gain
xmp_in ti_n pg_in cs_i pb_in sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=69.6 as=69.6 pd=267.8 ps=267.8
xcg_ip i_n pg_ip sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF, 3 x the gate
xcg_in i_p pg_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrg_ip pg_ip pgb vss sky130_fd_pr__res_high_po w=0.35 l=30 ; 28 kohm, negligible tank loss
xrg_in pg_in pgb vss sky130_fd_pr__res_high_po w=0.35 l=30

* tail
xmt_i ct_i tgate vdd vdd sky130_fd_pr__pfet_01v8 w=340 l=0.5 nf=68 ad=98.6 as=98.6 pd=379.4 ps=379.4 ; 3.0 mA, 150 x the diode with its lower vsd
xst_i cs_i enb ct_i vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=58 as=58 pd=223.2 ps=223.2 ; 10 ohm on, 30 mV of the tail headroom
xct_i_a cs_i vss sky130_fd_pr__cap_mim_m3_1 w=21.87 l=21.87 ; 2 pF as two 21.87 um units, 31 um is over the generator's 30 um
xct_i_b cs_i vss sky130_fd_pr__cap_mim_m3_1 w=21.87 l=21.87

* tap divider and tank
xc1_ip_a i_p ti_p sky130_fd_pr__cap_mim_m3_1 w=27.41 l=27.41 ; 6 pF as four 27.41 um units, the generator's largest is 30 um
xc1_ip_b i_p ti_p sky130_fd_pr__cap_mim_m3_1 w=27.41 l=27.41
xc1_ip_c i_p ti_p sky130_fd_pr__cap_mim_m3_1 w=27.41 l=27.41
xc1_ip_d i_p ti_p sky130_fd_pr__cap_mim_m3_1 w=27.41 l=27.41
xc2_ip ti_p vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 0.1 pF
xrt_ip i_p ti_p vss sky130_fd_pr__res_high_po w=2.85 l=3.36 ; 0.5 kohm, low tap offset, sees only (1 - n) of the swing, at the kit's 2.85 um width
xc1_in_a i_n ti_n sky130_fd_pr__cap_mim_m3_1 w=27.41 l=27.41
xc1_in_b i_n ti_n sky130_fd_pr__cap_mim_m3_1 w=27.41 l=27.41
xc1_in_c i_n ti_n sky130_fd_pr__cap_mim_m3_1 w=27.41 l=27.41
xc1_in_d i_n ti_n sky130_fd_pr__cap_mim_m3_1 w=27.41 l=27.41
xc2_in ti_n vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrt_in i_n ti_n vss sky130_fd_pr__res_high_po w=2.85 l=3.36

* pmos n-well coupling from core Q
* Each PMOS sits in its own n-well, driven in phase with the NMOS body of the same drain, since a
* higher n-well voltage also cuts the current into that tap. The n-well DC is its own source.
* The series resistors of the n-wells and p-wells set the coupling phase, and 1% on one of them
* moves the I/Q error by about 0.4 deg. Each is three wide units in parallel, because the contact
* head of a narrow res_high_po carries most of its mismatch.
xcn_ip tq_p px_ip sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; 0.4 pF, limited by the start-up gain at ss
xrn_ip_a px_ip pb_ip vss sky130_fd_pr__res_high_po w=5.73 l=11.94 ; 0.25 kohm in all, the same lag as the p-wells
xrn_ip_b px_ip pb_ip vss sky130_fd_pr__res_high_po w=5.73 l=11.94
xrn_ip_c px_ip pb_ip vss sky130_fd_pr__res_high_po w=5.73 l=11.94
xrw_ip pb_ip cs_i vss sky130_fd_pr__res_high_po w=1.41 l=3.98 ; 1.2 kohm to the source, bleeds the kick at enable, at the kit's 1.41 um width
xcn_in tq_n px_in sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrn_in_a px_in pb_in vss sky130_fd_pr__res_high_po w=5.73 l=11.94
xrn_in_b px_in pb_in vss sky130_fd_pr__res_high_po w=5.73 l=11.94
xrn_in_c px_in pb_in vss sky130_fd_pr__res_high_po w=5.73 l=11.94
xrw_in pb_in cs_i vss sky130_fd_pr__res_high_po w=1.41 l=3.98

* body coupling from core Q
xcb_ip tq_p bx_ip sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; 0.3 pF, limited by the start-up gain at ss
xrs_ip_a bx_ip bd_ip vss sky130_fd_pr__res_high_po w=5.73 l=11.94 ; 0.25 kohm in all, lag against the body capacitance
xrs_ip_b bx_ip bd_ip vss sky130_fd_pr__res_high_po w=5.73 l=11.94
xrs_ip_c bx_ip bd_ip vss sky130_fd_pr__res_high_po w=5.73 l=11.94
xrb_ip bd_ip vbb vss sky130_fd_pr__res_high_po w=1.41 l=3.98 ; 1.2 kohm to vbb, short enough to bleed the common-mode kick at enable, at the kit's 1.41 um width
xcb_in tq_n bx_in sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xrs_in_a bx_in bd_in vss sky130_fd_pr__res_high_po w=5.73 l=11.94
xrs_in_b bx_in bd_in vss sky130_fd_pr__res_high_po w=5.73 l=11.94
xrs_in_c bx_in bd_in vss sky130_fd_pr__res_high_po w=5.73 l=11.94
xrb_in bd_in vbb vss sky130_fd_pr__res_high_po w=1.41 l=3.98

* varactors, three units a side, gates at vb
xcv1_ip i_p vg1_ip sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 ; 0.5 pF coupling, 10 x the unit
xmv1_ip vctrl vg1_ip vctrl vvb sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; 5 um2 a unit for matching, short for channel Q
xrv1_ip vg1_ip vb1 vss sky130_fd_pr__res_high_po w=0.35 l=10 ; 10 kohm gate bias, settles in 5 ns
xcv2_ip i_p vg2_ip sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xmv2_ip vctrl vg2_ip vctrl vvb sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xrv2_ip vg2_ip vb2 vss sky130_fd_pr__res_high_po w=0.35 l=10
xcv3_ip i_p vg3_ip sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xmv3_ip vctrl vg3_ip vctrl vvb sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xrv3_ip vg3_ip vb3 vss sky130_fd_pr__res_high_po w=0.35 l=10
xcv1_in i_n vg1_in sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xmv1_in vctrl vg1_in vctrl vvb sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xrv1_in vg1_in vb1 vss sky130_fd_pr__res_high_po w=0.35 l=10
xcv2_in i_n vg2_in sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xmv2_in vctrl vg2_in vctrl vvb sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xrv2_in vg2_in vb2 vss sky130_fd_pr__res_high_po w=0.35 l=10
xcv3_in i_n vg3_in sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xmv3_in vctrl vg3_in vctrl vvb sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xrv3_in vg3_in vb3 vss sky130_fd_pr__res_high_po w=0.35 l=10

* CORE Q

* nmos pair, drains on the taps, gates on the far tank node
xmn_qp tq_p q_n vss bd_qp sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=46.4 as=46.4 pd=178.6 ps=178.6
xmn_qn tq_n q_p vss bd_qn sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=46.4 as=46.4 pd=178.6 ps=178.6


* class-c pmos pair
xmp_qp tq_p pg_qp cs_q pb_qp sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=69.6 as=69.6 pd=267.8 ps=267.8
xmp_qn tq_n pg_qn cs_q pb_qn sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=69.6 as=69.6 pd=267.8 ps=267.8
xcg_qp q_n pg_qp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcg_qn q_p pg_qn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrg_qp pg_qp pgb vss sky130_fd_pr__res_high_po w=0.35 l=30
xrg_qn pg_qn pgb vss sky130_fd_pr__res_high_po w=0.35 l=30

* tail
xmt_q ct_q tgate vdd vdd sky130_fd_pr__pfet_01v8 w=340 l=0.5 nf=68 ad=98.6 as=98.6 pd=379.4 ps=379.4
xst_q cs_q enb ct_q vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=58 as=58 pd=223.2 ps=223.2
xct_q_a cs_q vss sky130_fd_pr__cap_mim_m3_1 w=21.87 l=21.87
xct_q_b cs_q vss sky130_fd_pr__cap_mim_m3_1 w=21.87 l=21.87

* tap divider and tank
xc1_qp_a q_p tq_p sky130_fd_pr__cap_mim_m3_1 w=27.41 l=27.41
xc1_qp_b q_p tq_p sky130_fd_pr__cap_mim_m3_1 w=27.41 l=27.41
xc1_qp_c q_p tq_p sky130_fd_pr__cap_mim_m3_1 w=27.41 l=27.41
xc1_qp_d q_p tq_p sky130_fd_pr__cap_mim_m3_1 w=27.41 l=27.41
xc2_qp tq_p vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrt_qp q_p tq_p vss sky130_fd_pr__res_high_po w=2.85 l=3.36
xc1_qn_a q_n tq_n sky130_fd_pr__cap_mim_m3_1 w=27.41 l=27.41
xc1_qn_b q_n tq_n sky130_fd_pr__cap_mim_m3_1 w=27.41 l=27.41
xc1_qn_c q_n tq_n sky130_fd_pr__cap_mim_m3_1 w=27.41 l=27.41
xc1_qn_d q_n tq_n sky130_fd_pr__cap_mim_m3_1 w=27.41 l=27.41
xc2_qn tq_n vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrt_qn q_n tq_n vss sky130_fd_pr__res_high_po w=2.85 l=3.36

* pmos n-well coupling from core I
* Each PMOS sits in its own n-well, driven in phase with the NMOS body of the same drain, since a
* higher n-well voltage also cuts the current into that tap. The n-well DC is its own source.
xcn_qp ti_n px_qp sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; 0.4 pF, limited by the start-up gain at ss
xrn_qp_a px_qp pb_qp vss sky130_fd_pr__res_high_po w=5.73 l=11.94 ; 0.25 kohm in all, the same lag as the p-wells
xrn_qp_b px_qp pb_qp vss sky130_fd_pr__res_high_po w=5.73 l=11.94
xrn_qp_c px_qp pb_qp vss sky130_fd_pr__res_high_po w=5.73 l=11.94
xrw_qp pb_qp cs_q vss sky130_fd_pr__res_high_po w=1.41 l=3.98 ; 1.2 kohm to the source, bleeds the kick at enable, at the kit's 1.41 um width
xcn_qn ti_p px_qn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrn_qn_a px_qn pb_qn vss sky130_fd_pr__res_high_po w=5.73 l=11.94
xrn_qn_b px_qn pb_qn vss sky130_fd_pr__res_high_po w=5.73 l=11.94
xrn_qn_c px_qn pb_qn vss sky130_fd_pr__res_high_po w=5.73 l=11.94
xrw_qn pb_qn cs_q vss sky130_fd_pr__res_high_po w=1.41 l=3.98

* body coupling from core I
xcb_qp ti_n bx_qp sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xrs_qp_a bx_qp bd_qp vss sky130_fd_pr__res_high_po w=5.73 l=11.94
xrs_qp_b bx_qp bd_qp vss sky130_fd_pr__res_high_po w=5.73 l=11.94
xrs_qp_c bx_qp bd_qp vss sky130_fd_pr__res_high_po w=5.73 l=11.94
xrb_qp bd_qp vbb vss sky130_fd_pr__res_high_po w=1.41 l=3.98
xcb_qn ti_p bx_qn sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xrs_qn_a bx_qn bd_qn vss sky130_fd_pr__res_high_po w=5.73 l=11.94
xrs_qn_b bx_qn bd_qn vss sky130_fd_pr__res_high_po w=5.73 l=11.94
xrs_qn_c bx_qn bd_qn vss sky130_fd_pr__res_high_po w=5.73 l=11.94
xrb_qn bd_qn vbb vss sky130_fd_pr__res_high_po w=1.41 l=3.98

* varactors, three units a side, gates at vb
xcv1_qp q_p vg1_qp sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xmv1_qp vctrl vg1_qp vctrl vvb sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xrv1_qp vg1_qp vb1 vss sky130_fd_pr__res_high_po w=0.35 l=10
xcv2_qp q_p vg2_qp sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xmv2_qp vctrl vg2_qp vctrl vvb sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xrv2_qp vg2_qp vb2 vss sky130_fd_pr__res_high_po w=0.35 l=10
xcv3_qp q_p vg3_qp sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xmv3_qp vctrl vg3_qp vctrl vvb sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xrv3_qp vg3_qp vb3 vss sky130_fd_pr__res_high_po w=0.35 l=10
xcv1_qn q_n vg1_qn sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xmv1_qn vctrl vg1_qn vctrl vvb sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xrv1_qn vg1_qn vb1 vss sky130_fd_pr__res_high_po w=0.35 l=10
xcv2_qn q_n vg2_qn sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xmv2_qn vctrl vg2_qn vctrl vvb sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xrv2_qn vg2_qn vb2 vss sky130_fd_pr__res_high_po w=0.35 l=10
xcv3_qn q_n vg3_qn sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xmv3_qn vctrl vg3_qn vctrl vvb sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xrv3_qn vg3_qn vb3 vss sky130_fd_pr__res_high_po w=0.35 l=10

.ends qvco_core
