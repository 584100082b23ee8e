.subckt fll ref_fll div32 en clear up_seen dn_seen ibias vctrl vdd vss

* ENABLE AND CLEAR
xinv_en en vss vss vdd vdd en_b sky130_fd_sc_hd__inv_1
xinv_clear clear vss vss vdd vdd clear_b sky130_fd_sc_hd__inv_1

* PHASE-FREQUENCY DETECTOR
xff_up ref_fll vdd reset_b vss vss vdd vdd up sky130_fd_sc_hd__dfrtp_1
xff_dn div32 vdd reset_b vss vss vdd vdd dn sky130_fd_sc_hd__dfrtp_1
xboth up dn vss vss vdd vdd both_b sky130_fd_sc_hd__nand2_1
* The reset is held back one delay cell so that the slower flop output is full
* swing before both clear, which keeps the detector free of its own dead zone.
xrst_delay both_b vss vss vdd vdd both_b_late sky130_fd_sc_hd__dlygate4sd1_1
xrst both_b_late en vss vss vdd vdd reset_b sky130_fd_sc_hd__and2_1

* DEAD-ZONE GATE
* Pulses shorter than the chain delay never reach the pump, so the helper is
* quiet once the phase error falls inside its dead zone. The reset path slows
* more than this chain at ss and -40 C, so the chain carries a fourth cell to
* keep the zone wider than half a VCO period there.
xup_delay1 up vss vss vdd vdd up_late1 sky130_fd_sc_hd__dlygate4sd3_1 $ about 0.4 ns each at tt
xup_delay2 up_late1 vss vss vdd vdd up_late2 sky130_fd_sc_hd__dlygate4sd3_1 $ about 0.4 ns each at tt
xup_delay3 up_late2 vss vss vdd vdd up_late3 sky130_fd_sc_hd__dlygate4sd3_1 $ about 0.4 ns each at tt
xup_delay4 up_late3 vss vss vdd vdd up_late sky130_fd_sc_hd__dlygate4sd2_1 $ margin for the slow and cold corner
xup_gate up up_late vss vss vdd vdd up_pump_b sky130_fd_sc_hd__nand2_1
xup_inv up_pump_b vss vss vdd vdd up_pump sky130_fd_sc_hd__inv_1
xdn_delay1 dn vss vss vdd vdd dn_late1 sky130_fd_sc_hd__dlygate4sd3_1 $ about 0.4 ns each at tt
xdn_delay2 dn_late1 vss vss vdd vdd dn_late2 sky130_fd_sc_hd__dlygate4sd3_1 $ about 0.4 ns each at tt
xdn_delay3 dn_late2 vss vss vdd vdd dn_late3 sky130_fd_sc_hd__dlygate4sd3_1 $ about 0.4 ns each at tt
xdn_delay4 dn_late3 vss vss vdd vdd dn_late sky130_fd_sc_hd__dlygate4sd2_1 $ margin for the slow and cold corner
xdn_gate dn dn_late vss vss vdd vdd dn_pump_b sky130_fd_sc_hd__nand2_1
xdn_inv dn_pump_b vss vss vdd vdd dn_pump sky130_fd_sc_hd__inv_1

* ACTIVITY FLAGS
xflag_up up_pump vdd clear_b vss vss vdd vdd up_seen sky130_fd_sc_hd__dfrtp_1
xflag_dn dn_pump vdd clear_b vss vss vdd vdd dn_seen sky130_fd_sc_hd__dfrtp_1

* BIAS MIRROR
* The diode stays on the port with the helper off, because the bias block
* sinks its 20 uA regardless. Only the gate lines are cut and parked.
xdiode_p ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA at 2.5 uA a square, 0.27 V overdrive
xpass pgate en ibias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate line only, carries no DC
xpark_p pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up only
xmirror_p ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the diode, 20 uA into the nfet diode
xdiode_n ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 20 uA
xpark_n ngate en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down only
cw_pgate pgate vss 6f $ wire 40 um
cw_ngate ngate vss 6f $ wire 40 um

* CHARGE PUMP
* Both sources run all the time and are steered either into vctrl or into a
* dump switch to the opposite rail. A pfet dump stops near its threshold above
* vss, and an nfet dump near its threshold below vdd, so the idle drain sits in
* the middle of the vctrl range and little charge is shared at each edge.
* The helper's own loop crosses at I R Kvco / (2 pi N). With 0.37 mA, 13 kohm,
* 50 MHz/V and N = 32 that is 1.2 MHz, 2.1 times the 0.57 MHz zero. At ff the
* zero rises to 0.77 MHz and I R falls by 14%, which still leaves about 50 deg
* with the tt Kvco.
xsrc_up drain_up pgate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.4 $ 20 copies of the diode, 0.37 mA at vctrl 0.85 V
xsw_up vctrl up_pump_b drain_up vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 0.1 V at 0.37 mA and vctrl 1.3 V
xdump_up vss up_pump drain_up vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches the up switch
xsrc_dn drain_dn ngate vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=20 ad=4.35 as=4.79 pd=35.8 ps=39.4 $ 20 copies of the diode, 0.37 mA at vctrl 0.85 V
xsw_dn vctrl dn_pump drain_dn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drain_dn falls until it conducts, so it stays small
xdump_dn vdd dn_pump_b drain_dn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the down switch
cw_up_pump_b up_pump_b vss 4f $ wire 30 um
cw_up_pump up_pump vss 4f $ wire 30 um
cw_dn_pump dn_pump vss 4f $ wire 30 um
cw_dn_pump_b dn_pump_b vss 4f $ wire 30 um
cw_vctrl vctrl vss 5f $ wire 30 um

.ends fll
