.subckt bias en ibias_vco ibias_obi ibias_obq ibias_pump ibias_fll vbp vbb vmid vref vdd vss

* ENABLE
xinv en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1

* CONSTANT-GM CORE
* xn2 is four copies of xn1, so gm(xn1) R is about 0.84 with body effect.
xn1 x1 na vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; reference device, 20 uA at 0.2 V overdrive
xn2a x2 na nr vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit copies of xn1 for matching
xn2b x2 na nr vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2c x2 na nr vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2d x2 na nr vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr nr vss vss sky130_fd_pr__res_high_po w=1 l=12 ; 4.3 kohm sets 20 uA, same width as the loop filter R
xk1 na nc x1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; cascode, holds xn1 at the output devices' drain voltage
xk2 pb nc x2 vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; four times xk1
xp1 na pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; 1.2 V source-gate at 20 uA leaves xk2 in saturation at 1.71 V
xp2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; matches xp1

* START-UP
* xsu1 keeps drawing 0.7 uA through xsu2 while the core runs.
xsu1 su enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 ; weak pull-up, w=0.42 at l=20 has a negative Pclm at ss
xsu2 su na vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; overpowers xsu1 once na is up
xsu3 pb su vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls pb down to kick the core
xsu4 su enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, holds su low when off

* POWER-DOWN CLAMPS
xoffp pb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, static only
xoffn na enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffc nc enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* CASCODE BIAS
xp3 nc pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; an eighth of xp1, 3.4 uA
xnc nc nc vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long, puts nc near 1.05 V for 0.3 V on the mirror drains

* QVCO LINE
* The QVCO mirrors this line 150 times into its tails, so the core's noise is kept off it.
* A leg of its own at four times the current sets gq, and the output's gate gf follows
* gq through a 30 kHz low-pass. fast shorts the filter resistor during start-up.
* The line sits near 0.5 V on the QVCO's PMOS diode, which leaves no room for a cascode.
xq5a gq pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; four copies of xp1, 80 uA
xq5b gq pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xq5c gq pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xq5d gq pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xnqa gq gq vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; unit copies of xoq
xnqb gq gq vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnqc gq gq vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnqd gq gq vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xoffq gq enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, static only

xrfa gq rf1 vss sky130_fd_pr__res_high_po w=0.35 l=440 ; four segments, 1.75 Mohm, 30 kHz with xcf and the gate of xoq
xrfb rf1 rf2 vss sky130_fd_pr__res_high_po w=0.35 l=440
xrfc rf2 rf3 vss sky130_fd_pr__res_high_po w=0.35 l=440
xrfd rf3 gf vss sky130_fd_pr__res_high_po w=0.35 l=440
xcfa gf vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 2 pF as two units of 1 pF
xcfb gf vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xsf gq fast gf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, leaves 0.2 mV on gf when the pulse ends

xoq ibias_vco gf vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 20 uA at 0.25 V overdrive, long for its flicker and output resistance

* START PULSE
* up rises once gq carries the leg's current, and fast stays high until ed, up delayed,
* crosses the gate's threshold. Timing from gq rather than from en keeps the pulse when
* en rises with the supply, before the core can start.
xrun runb gq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, far stronger than xrunl once gq is up
xrunl runb vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak load, about 1 uA while the core runs
xup enb runb vss vss vdd vdd up sky130_fd_sc_hd__nor2_1
xrd up ed vss sky130_fd_pr__res_high_po w=0.35 l=400 ; 400 kohm, with xcd the pulse ends about 250 ns after gq is up
xcd ed vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF
xfast enb ed vss vss vdd vdd fast sky130_fd_sc_hd__nor2_1

* BUFFER LINE
* The buffers' preamp swing is their current times a res_high_po load. A constant-gm current
* goes as 1/(mu R^2) and fell to 13.7 uA at ss and -40 C, so the buffers take na over a
* res_high_po instead. na, the constant-gm device's own gate voltage, moves by under 30 mV
* over the corners, which holds the swing within a few percent.
* bg starts from vdd, and the buffers draw nothing until it has slewed about 1.2 V down on the
* OTA's tail current. xbc is therefore kept to 0.5 pF, and the buffers reach 90 % of their
* current about 300 ns after enable at ss and -40 C, within ctrl's START wait. A start boost on the
* tail node instead left loop decks without an operating point in ngspice's HSPICE mode.
xbt bt vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=6.4 ; 48 kohm, about 4 uA, where a MOSFET tail kept ngspice's HSPICE mode from converging
xba bg na bt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt for inputs near 0.75 V, and at l=1 the pair kept that mode from converging too
xbb bd bs bt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbld bd bd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xblm bg bd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbc vdd bg sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 ; 0.5 pF, the loop's dominant pole, traded against the start's slew
xbp bs bg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=42.3 ps=63.5 ; 20 uA into xbr, wide to leave bg room above the pair
xbra bs br1 vss sky130_fd_pr__res_high_po w=1 l=57 ; two segments, 37.8 kohm, 20 uA at tt
xbrb br1 vss vss sky130_fd_pr__res_high_po w=1 l=57
xbq gb bg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=42.3 ps=63.5 ; copy of xbp, its drain also near 0.75 V
xbk gb nc bx vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copies of xk1 and xn1, so the outputs mirror at 1:1
xbn bx gb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xboff bg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, static only
xbnoff gb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT MIRRORS
* Every output copies xn1 and xk1 at 1:1, the buffers' from the buffer line.
xo2 m2 gb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc2 ibias_obi nc m2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xo3 m3 gb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc3 ibias_obq nc m3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xo4 m4 na vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc4 ibias_pump nc m4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xo5 m5 na vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc5 ibias_fll nc m5 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* VBB
* vbb is tapped from 0.37 vdd plus 30 uA from xp4 into its 6 kohm. The injected part rises
* at ss and falls at ff with the resistor corner and temperature, which cancels the divider's
* 5% supply error at the specification's corners.
xsm tm enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.4 kohm switch, small against xrm1
xrm1 tm vt vss sky130_fd_pr__res_high_po w=1 l=49 ; 16.2 kohm
xrm2 vt vbb vss sky130_fd_pr__res_high_po w=1 l=27.6 ; 9.3 kohm
xrm3 vbb vss vss sky130_fd_pr__res_high_po w=2.85 l=1.5 ; 0.31 kohm tap, vbb near 27 mV
xp4 vt pb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16 ; 1.5 times xp1, 30 uA

* VMID
* vmid mixes a 0.057 share of vdd into the gate voltage of two copies of xn1, each fed by a copy of xp1.
* That gate voltage is the constant-gm device's own, which moves little with temperature, so
* vmid holds at cold ss and hot ff as well. The divider that sets vbb leans on the pairing of
* supply and temperature at the specification's corners and moved vmid by 134 mV between them.
xrm4 tm vmid vss sky130_fd_pr__res_high_po w=1 l=153.6 ; 49.6 kohm
xrm5 vmid vd vss sky130_fd_pr__res_high_po w=1 l=7.97 ; 3 kohm, with the diodes about 4.5 kohm for the preset
xnd1 vd vd vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of xn1
xnd2 vd vd vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of xn1
xpd1 vd pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; copy of xp1, 20 uA
xpd2 vd pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; copy of xp1, 20 uA

* VBP
* vbp = 0.278 vdd, the 0.5 V that the class-C pair wants at tt.
xrp1 vdd vbp vss sky130_fd_pr__res_high_po w=1 l=554 ; 181 kohm, 7 uA in the string
xrp2 vbp tp vss sky130_fd_pr__res_high_po w=1 l=213 ; 70 kohm
xsp tp en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch in the low end, so vbp goes to vdd when off
xcp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF to vdd, holds the PMOS gate bias against vdd ripple

* VREF
* The drop is 0.18 vdd plus 4.3 uA from xc6 into 17.5 kohm, compensated as vbb.
xrv1 vdd vref vss sky130_fd_pr__res_high_po w=1 l=64.6 ; 21 kohm
xrv2 vref tv vss sky130_fd_pr__res_high_po w=1 l=297 ; 97 kohm
xsv tv en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch, vref goes to vdd when off
xo6 m6 na vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; narrow, 4.3 uA
xc6 vref nc m6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; quarter of xc1

.ends bias
