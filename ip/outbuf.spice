.subckt outbuf in_p in_n out_p out_n cml_p cml_n seq_d seq_q en ibias vref vdd vss

* ENABLE
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, static
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice the nfet for a centred trip point

* BIAS INPUT
* The switch opens the ibias path when disabled, so the bias block's sink falls
* into triode and draws nothing while it stays on in standby. It is an nfet
* because pb sits near 0.6 V at 20 uA, and a pfet switch with its gate at 0 V
* would be cut off there, so the bias block's sink could not pull its current.
xbsw pb en ibias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 20 uA with about 1.2 V of gate drive
* The preamp's delay moves by about 0.3 ps per 1 % of its tail current, so
* the three mirror devices are long and wide for a Vt sigma under 1 mV.
xbd pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.2 ps=49.7 ; holds ibias near 0.55 V, above the 0.45 V that the bias block's cascoded sink needs
xboff pb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, static
xbm1 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.2 ps=49.7 ; 20 uA copy
xbnd nb nb vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; reference for the nfet mirrors, the same mirror currents as 2/1 within 0.3 %
xbnoff nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, static

* SWING REPLICA
* One sixteenth of a half circuit. Its load drop is held at vdd - vref by the OTA,
* which drives the tail gates through a pfet and a diode to keep its output
* above the OTA's own tail node.
xrr1 vdd rr1 vss sky130_fd_pr__res_high_po w=2 l=2.5 ; 16 units at 1/16 of the current, twice the load drop
xrr2 rr1 tap vss sky130_fd_pr__res_high_po w=2 l=2.5
xrr3 tap rr3 vss sky130_fd_pr__res_high_po w=2 l=2.5
xrr4 rr3 rr4 vss sky130_fd_pr__res_high_po w=2 l=2.5
xrr5 rr4 rr5 vss sky130_fd_pr__res_high_po w=2 l=2.5
xrr6 rr5 rr6 vss sky130_fd_pr__res_high_po w=2 l=2.5
xrr7 rr6 rr7 vss sky130_fd_pr__res_high_po w=2 l=2.5
xrr8 rr7 mid vss sky130_fd_pr__res_high_po w=2 l=2.5
xrr9 mid rr9 vss sky130_fd_pr__res_high_po w=2 l=2.5
xrr10 rr9 rr10 vss sky130_fd_pr__res_high_po w=2 l=2.5
xrr11 rr10 rr11 vss sky130_fd_pr__res_high_po w=2 l=2.5
xrr12 rr11 rr12 vss sky130_fd_pr__res_high_po w=2 l=2.5
xrr13 rr12 rr13 vss sky130_fd_pr__res_high_po w=2 l=2.5
xrr14 rr13 rr14 vss sky130_fd_pr__res_high_po w=2 l=2.5
xrr15 rr14 rr15 vss sky130_fd_pr__res_high_po w=2 l=2.5
xrr16 rr15 rep vss sky130_fd_pr__res_high_po w=2 l=2.5
xrin rep vref rs vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08 ; half a finger of the pair
xrt rs vt vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; half a finger of a tail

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
xcc_p in_p g_p sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; 35 fF, about half the tap swing reaches the gate
xcc_n in_n g_n sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xcs_p g_p vss sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3 ; 22 fF shunt, with the pair gate
xcs_n g_n vss sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
xrg_p vref g_p vss sky130_fd_pr__res_high_po w=0.35 l=50 ; 50 kohm, corner near 40 MHz
xrg_n vref g_n vss sky130_fd_pr__res_high_po w=0.35 l=50

* CML STAGE
* The drains cross so that cml_p follows in_p. The load is 300 ohm so that the
* sampler's hold capacitors see a short RC, and the stage then runs 0.67 mA a
* side for a 0.2 V drop.
xin_p cml_n g_p s_p vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=8 ad=1.74 as=2.18 pd=14.3 ps=17.9 ; 1.5 um fingers, the replica is half a finger
xin_n cml_p g_n s_n vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=8 ad=1.74 as=2.18 pd=14.3 ps=17.9
xt_p s_p vt vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=8 ad=3.48 as=4.35 pd=26.3 ps=32.9 ; saturated at 0.4 V
xt_n s_n vt vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=8 ad=3.48 as=4.35 pd=26.3 ps=32.9
xrl_p vdd cml_p vss sky130_fd_pr__res_high_po w=2 l=2.5 ; two 0.6 kohm units, 300 ohm
xrl_p2 vdd cml_p vss sky130_fd_pr__res_high_po w=2 l=2.5
xrl_n vdd cml_n vss sky130_fd_pr__res_high_po w=2 l=2.5
xrl_n2 vdd cml_n vss sky130_fd_pr__res_high_po w=2 l=2.5
cw_cml_p cml_p vss 10f ; wire 100 um
cw_cml_n cml_n vss 10f ; wire 100 um

* GAIN CONTROL
* vg sets the degeneration. It starts high, at the top gain, and the loop
* below lowers it until the output peak matches six replica units (0.15 V). vg is not
* pulled down when disabled, because the OTA would then conduct from vdd.
* xrs carries most of the degeneration at large taps. Near its threshold xdg
* conducts mainly at the crests and sharpens them, which lowered the zero-crossing
* slope by 16 % at ff with 3 kohm here.
xrs s_p s_n vss sky130_fd_pr__res_high_po w=1 l=5 ; 2 kohm at the lowest gain, so xdg adds little at 0.9 V taps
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
xfr vdd mid pr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspk pk nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 2.5 uA, one eighth of nb
xspc pc nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xspt pt nb vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; 4 uA
xspr pr nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcpk pk vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 fF, 3 mV droop a cycle

* (pk - pc) against (pt - pr), paired so that each pair sees a small difference.
* pr follows the replica's midpoint, which sits at the output common mode, and
* pt follows the point 0.15 V above it.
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
* Both paths are taken from one differential preamp on the taps, so the edge
* follows the zero crossing of the tap difference and not each tap's own level.
xvms vmt enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, 4 uA
xrvm1 vmt vm vss sky130_fd_pr__res_xhigh_po w=0.35 l=20 ; 150 kohm units, vm at two thirds of vdd
xrvm2 vm vm2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=20
xrvm3 vm2 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=20
xcvm vm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 fF, holds vm against the gate kickback
xca_p in_p a_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 100 fF, 0.85 of the tap swing reaches the pair
xca_n in_n a_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xra_p vm a_p vss sky130_fd_pr__res_xhigh_po w=0.35 l=7 ; 51 kohm, settles in 5 ns while the QVCO starts
xra_n vm a_n vss sky130_fd_pr__res_xhigh_po w=0.35 l=7

* PREAMP
xpa_p pd_n a_p ps vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2 ; 4 mV offset sigma, 0.2 ps at the nominal tap slope
xpa_n pd_p a_n ps vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xpt ps nb vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=8 ad=9.28 as=11.6 pd=76 ps=95 ; 32 times xbnd, 0.64 mA
xpl_p vdd pd_p vss sky130_fd_pr__res_high_po w=2 l=4.8 ; 0.98 kohm, 0.63 V a side switched, the bias line holds it over corners
xpl_n vdd pd_n vss sky130_fd_pr__res_high_po w=2 l=4.8

* SELF-BIASED INVERTERS
* Each input is biased at its own inverter's trip point, which removes the
* inverter's DC offset. Its nfet still moves the rising out_p edge by about
* 1.2 ps per 10 mV, because the input edge is slow, and it carries about half
* of the buffers' I/Q variance. Larger gates slow the self-bias node, so that
* 12.5/0.25 and 16/0.3 nfets failed the toggle search at ss.
xcb_p pd_p e_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 100 fF, three times the inverter gate
xcb_n pd_n e_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrf_p f_p e_p vss sky130_fd_pr__res_xhigh_po w=0.35 l=7 ; 51 kohm self bias, 5 ns
xrf_n f_n e_n vss sky130_fd_pr__res_xhigh_po w=0.35 l=7
xsp sp1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=55 ps=69 ; shared switch, 1.5 times both inverter pfets
xsn sn1 en vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=27.5 ps=41.2 ; shared switch, wider than both inverter nfets
xi1p_p f_p e_p sp1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=18.3 ps=27.5 ; sized for timing sigma, not drive
xi1n_p f_p e_p sn1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.2 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2 ; long for a 3.1 mV Vt sigma, the former 8/0.15 drive and duty
xi1p_n f_n e_n sp1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=18.3 ps=27.5
xi1n_n f_n e_n sn1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.2 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
* disabled, out_p rests low and out_n high
xcl_p f_p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, static
xcl_n f_n enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* CMOS CHAIN
xi2p_p h_p f_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 ; half the stage before, a steep edge
xi2n_p h_p f_p vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi2p_n h_n f_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xi2n_n h_n f_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi3p_p c_p h_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2 ; fanout of about 1.5 into the driver
xi3n_p c_p h_p vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.31 as=1.31 pd=9.58 ps=9.58
xi3p_n c_n h_n vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xi3n_n c_n h_n vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.31 as=1.31 pd=9.58 ps=9.58

* DRIVERS
xi4p_p out_p c_p vdd vdd sky130_fd_pr__pfet_01v8 w=26 l=0.15 nf=4 ad=3.77 as=5.66 pd=28.3 ps=42.5 ; rail to rail at ss and -40 C up to 4.16 GHz with the divider and flop on out_p
xi4n_p out_p c_p vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.6 ps=18.6 ; balances the pfet for equal edges, one finger because w=5.5 nf=2 had a negative u0 at -40 C
xi4p_n out_n c_n vdd vdd sky130_fd_pr__pfet_01v8 w=26 l=0.15 nf=4 ad=3.77 as=5.66 pd=28.3 ps=42.5
xi4n_n out_n c_n vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.6 ps=18.6

* SEQUENCE FLOP
* TSPC on the rising edge of out_p. In either sequence seq_d changes 62 ps
* from the clock edge, so every stage must settle inside that. The nfets are lvt
* (the kit has no pfet_01v8_lvt at 0.15 um).
* Clock and data each pass two small inverters. Driven directly, the flop's
* input load on the other buffer's out_p depended on its own clock phase and
* delayed q by 0.8 ps more than i. Both paths take about 80 ps at tt (clock
* 83 to 86 ps, data 76 ps), so the sampling instant moves by only about 8 ps
* against the data.
xsdp1 sd1 seq_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; small load on the other out_p
xsdn1 sd1 seq_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsdp2 sd sd1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; drives xf1 and xf3
xsdn2 sd sd1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xckp1 ck1 out_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; same as xsdp1
xckn1 ck1 out_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xckp2 ck ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; four clock gates, about 1.5 times the data load
xckn2 ck ck1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf1 f1 sd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; setup under 40 ps
xf2 fx ck f1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xf3 fx sd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; lvt, minimum
xf4 fy ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; precharge
xf5 fy fx f2 vss sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; lvt evaluate
xf6 f2 ck vss vss sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xf7 fqb fy vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; charges fqb inside the clock high phase
xf8 fqb ck f3 vss sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xf9 f3 fy vss vss sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xfop seq_q fqb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the wire to the logic
xfon seq_q fqb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* fqb floats while out_p rests low, so it is held high when disabled and
* seq_q then reads the wrong sequence
xfrst fqb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, static
cw_seq_q seq_q vss 20f ; wire 200 um

* DUMMY LOADS ON OUT_N
* Copies of the clock and data inputs, so that out_n carries what out_p carries
* when it also drives the other buffer's seq_d. The second stages are gate loads only.
xdkp1 dk1 out_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; copy of xckp1
xdkn1 dk1 out_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdkp2 vdd dk1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdkn2 vss dk1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xddp1 dd1 out_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; copy of xsdp1
xddn1 dd1 out_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xddp2 vdd dd1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xddn2 vss dd1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88

.ends outbuf
