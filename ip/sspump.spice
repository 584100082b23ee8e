.subckt sspump hold_p hold_n pulse en ibias vctrl vdd vss

* ENABLE AND PULSE PHASES
xen en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1
xnd pulse en vss vss vdd vdd pnb sky130_fd_sc_hd__nand2_1
xpi pnb vss vss vdd vdd pon sky130_fd_sc_hd__inv_1
* The always-on pass gate gives ponb the delay of the inverter that makes pon,
* so the four switches below change state together.
xtdn ponb vdd pnb vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xtdp ponb vss pnb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIAS INPUT
xbd ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; wide, so the bias sink keeps its headroom
xbc ibias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* TAIL BIAS
* nb runs at the current density of the constant-gm reference device (8/2 at
* 20 uA), so the tails follow that reference.
xb1 nb ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 10 uA
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; half the reference device
xnbc nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* CASCODE BIAS
xb2 vcn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 5 uA
xcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; mirror Vgs plus one overdrive
xcnc vcn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb3 vcp nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5 uA
xcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror Vgs plus one overdrive

* INPUT PAIR
* Small input devices keep the load on the 50 fF hold capacitors low. The
* split tails keep the DC drop off the degeneration resistor.
xm1 g1 hold_p s1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; reference density at 30 uA
xm2 g2 hold_n s2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrs s1 s2 vss sky130_fd_pr__res_high_po w=1 l=12 ; sets 1/Gm together with the pair
xt1 s1 nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 ; 30 uA
xt2 s2 nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 ; 30 uA

* PMOS MIRRORS
xpa1 a1 g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc1 g1 vcp a1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpa2 a2 g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc2 g2 vcp a2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgc1 g1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgc2 g2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* DOWN PATH
xpm1 a3 g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcm1 d1 vcp a3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnc1 d1 vcn b1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnm1 b1 d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdc1 d1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xno1 b2 d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; sinks i1
xnco1 od vcn b2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* UP PATH
xpo2 a4 g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; sources i2
xpco2 ou vcp a4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* OUTPUT STEERING
* Between pulses each output source runs into its own diode near mid-supply,
* so neither leaves saturation and neither node moves far from vctrl, even
* with a large held sample.
xsun ou pon vctrl vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt, the pass gates sit near mid-supply
xsup ou ponb vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsdn od pon vctrl vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsdp od ponb vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The absorbing diodes are switched at their rail ends, where the switches
* have full gate drive and their charge stays off ou and od.
xua ou ou ua vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; about 0.85 V at 30 uA
xau ua ponb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xda od od da vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 0.85 V at 30 uA
xad da pon vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends sspump
