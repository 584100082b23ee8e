.subckt outbuf in_p in_n out_p out_n cml_p cml_n seq_d seq_q en ibias vref vdd vss

* ENABLE
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, static
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice the nfet for a centred trip point

* BIAS INPUT
* The switch opens the ibias path when disabled, so the bias block's sink falls
* into triode and draws nothing while it stays on in standby.
xbsw ibias enb pb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 20 uA at 50 mV drop
xbd pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long for mirror matching
xboff pb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, static
xbm1 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 20 uA copy
xbnd nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xbd for a 20 uA copy
xbnoff nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, static

* SWING REPLICA
* One eighth of a half circuit. Its load drop is held at vdd - vref by the OTA,
* which drives the tail gates through a pfet and a diode to keep its output
* above the OTA's own tail node.
xrr1 vdd rr1 vss sky130_fd_pr__res_high_po w=2 l=2.9 ; eight load units in series
xrr2 rr1 rr2 vss sky130_fd_pr__res_high_po w=2 l=2.9
xrr3 rr2 rr3 vss sky130_fd_pr__res_high_po w=2 l=2.9
xrr4 rr3 rr4 vss sky130_fd_pr__res_high_po w=2 l=2.9
xrr5 rr4 tap vss sky130_fd_pr__res_high_po w=2 l=2.9
xrr6 tap rr6 vss sky130_fd_pr__res_high_po w=2 l=2.9
xrr7 rr6 rr7 vss sky130_fd_pr__res_high_po w=2 l=2.9
xrr8 rr7 rep vss sky130_fd_pr__res_high_po w=2 l=2.9
xrin rep vref rs vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; one finger of the pair
xrt rs vt vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; one finger of a tail

xoin1 oa vref ot vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long for a low offset, 10 uA each
xoin2 ob rep ot vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xold oa oa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long, matches the input pair
xolm ob oa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xot ot nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 20 uA
xoc vdd ob sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; dominant pole of the replica loop
xooff ob en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, static

xtp vt ob vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2 ; up to 60 uA with ob above the OTA tail
xtd vt vt vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; tail / 48
xtoff vt enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, static

* REFERENCE DECOUPLING
xvrc vdd vref sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; vref has about 25 kohm source impedance

* CML INPUT ATTENUATOR
xcc_p in_p g_p sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87 ; 30 fF, about 0.4 of the tap swing reaches the gate
xcc_n in_n g_n sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87
xcs_p g_p vss sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87 ; 30 fF shunt, with the pair gate
xcs_n g_n vss sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87
xrg_p vref g_p vss sky130_fd_pr__res_high_po w=0.35 l=50 ; 50 kohm, corner near 40 MHz
xrg_n vref g_n vss sky130_fd_pr__res_high_po w=0.35 l=50

* CML STAGE
* The drains cross so that cml_p follows in_p. The sampler's hold capacitors
* dominate the load, so the stage needs 0.6 mA a side to stay out of limiting.
xin_p cml_n g_p s_p vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=8 ad=1.74 as=2.18 pd=14.3 ps=17.9 ; 1.5 um fingers, so one finger is the replica
xin_n cml_p g_n s_n vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=8 ad=1.74 as=2.18 pd=14.3 ps=17.9
xt_p s_p vt vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=8 ad=3.48 as=4.35 pd=26.3 ps=32.9 ; saturated at 0.4 V
xt_n s_n vt vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=8 ad=3.48 as=4.35 pd=26.3 ps=32.9
xrl_p vdd cml_p vss sky130_fd_pr__res_high_po w=2 l=2.9 ; 0.67 kohm, 0.4 V at 0.6 mA
xrl_n vdd cml_n vss sky130_fd_pr__res_high_po w=2 l=2.9
cw_cml_p cml_p vss 10f ; wire 100 um
cw_cml_n cml_n vss 10f ; wire 100 um

* GAIN CONTROL
* vg sets the degeneration. It starts high, at the top gain, and the loop
* below lowers it until the output peak matches three replica units. vg is not
* pulled down when disabled, because the OTA would then conduct from vdd.
xrs s_p s_n vss sky130_fd_pr__res_high_po w=1 l=5 ; 2 kohm at the lowest gain
xdg s_p vg s_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 ; about 150 ohm fully on, for the top gain

* output common mode, sensed across the pair
xcm_p cml_p cmx vss sky130_fd_pr__res_high_po w=0.35 l=40 ; 40 kohm, light next to the load
xcm_n cml_n cmx vss sky130_fd_pr__res_high_po w=0.35 l=40
xcmc cmx vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 100 fF, filters the 8 GHz common mode

* lvt followers, pk holds the output peak
* pt runs at 1.6 times the current. The peak detector reads low by a few
* thermal voltages (the follower conducts only near the crest), and the extra
* gate-source drop of pt takes part of that out. The ratio also trims the
* zero-crossing slope to 0.3 V/rad at tt.
xfpp vdd cml_p pk vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, so the pair sees little extra load
xfpn vdd cml_n pk vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfc vdd cmx pc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xft vdd tap pt vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfr vdd rep pr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspk pk nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 2.5 uA, one eighth of nb
xspc pc nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xspt pt nb vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; 4 uA
xspr pr nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcpk pk vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 fF, 3 mV droop a cycle

* (pk - pc) against (pt - pr), paired so that each pair sees a small difference
xga1 gd pt ga vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt, the inputs sit near 0.7 V
xga2 vg pk ga vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgb1 gd pc gb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgb2 vg pr gb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgta ga nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 10 uA
xgtb gb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgld gd gd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long for mirror accuracy
xglm vg gd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgc vg vss sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1 ; 0.1 pF, settles in about 40 ns

* CMOS PATH INPUT
xca_p in_p a_p sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47 ; 40 fF, large next to the inverter gate
xca_n in_n a_n sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47
xrf_p a1_p a_p vss sky130_fd_pr__res_xhigh_po w=0.35 l=20 ; 150 kohm self bias
xrf_n a1_n a_n vss sky130_fd_pr__res_xhigh_po w=0.35 l=20

* The first inverters share one switch pair. When disabled their outputs are
* held apart (out_p low, out_n high), because equal levels would set the
* cross-coupled pair against stage 2.
xsp sp1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 ; shared switch, four times the inverter pfet
xsn sn1 en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; shared switch, four times the inverter nfet
xi1p_p a1_p a_p sp1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; smallest that drives stage 2, to keep the tap load low
xi1n_p a1_p a_p sn1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1p_n a1_n a_n sp1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1n_n a1_n a_n sn1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcl_p a1_p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, static
xcl_n a1_n enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* CMOS CHAIN
xi2p_p b_p a1_p vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58 ; trip point lowered to centre the duty cycle
xi2n_p b_p a1_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fanout of two from stage 1
xi2p_n b_n a1_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58
xi2n_n b_n a1_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled pair
xxp_p b_n b_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a third of stage 2, pulls the two sides into antiphase
xxn_p b_n b_p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xxp_n b_p b_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxn_n b_p b_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

xi3p_p c_p b_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2 ; fanout of about three into the driver
xi3n_p c_p b_p vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.2
xi3p_n c_n b_n vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xi3n_n c_n b_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.2

* DRIVERS
xi4p_p out_p c_p vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.2 ps=43.8 ; 100 fF in 50 ps
xi4n_p out_p c_p vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.18 pd=11.2 ps=16.8 ; balances the pfet for equal edges
xi4p_n out_n c_n vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.2 ps=43.8
xi4n_n out_n c_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.18 pd=11.2 ps=16.8

* SEQUENCE FLOP
* TSPC on the rising edge of out_p. In either sequence seq_d changes 62 ps
* from the clock edge, so every stage must settle inside that. The nfets are lvt
* (the kit has no pfet_01v8_lvt at 0.15 um).
xf1 f1 seq_d vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; setup under 40 ps
xf2 fx out_p f1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xf3 fx seq_d vss vss sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; lvt, minimum
xf4 fy out_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; precharge
xf5 fy fx f2 vss sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; lvt evaluate
xf6 f2 out_p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xf7 fqb fy vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; charges fqb inside the clock high phase
xf8 fqb out_p f3 vss sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xf9 f3 fy vss vss sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xfop seq_q fqb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the wire to the logic
xfon seq_q fqb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* fqb floats while out_p rests low, so it is held high when disabled and
* seq_q then reads the wrong sequence
xfrst fqb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, static
cw_seq_q seq_q vss 20f ; wire 200 um

* dummy flop clock load on out_n, for equal edges on out_p and out_n
xd2 dx out_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; same sizes as the flop clock devices
xd3 dx vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xd4 dy out_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd6 d2 out_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xd5 dy dx d2 vss sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xd8 dqb out_n d3 vss sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xd9 d3 dy vss vss sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88

.ends outbuf
