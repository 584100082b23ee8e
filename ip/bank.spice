.subckt bank p n b0 b1 b2 b3 b4 b5 vdd vss

* TANK RAILS
Cwp p vss 6f   $ wire 60 um
Cwn n vss 6f   $ wire 60 um

* OFF-PLATE LEVEL
* An off plate swings about 0.45 V each way about its DC level at ff. Held at vdd, that put 2.4 V on
* the off switches' gate oxide, so the plates are held a pfet threshold below vdd (1.1 V at tt).
Xhold hold hold vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ diode, sources a bit 5 turn-off with 0.16 V of droop
Xrl hold vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=13.5   $ 100 kohm, 10 uA sets the level and the recovery after a turn-off

* BIT 0
* The MIM bottom plate (c1) faces the tank, so its substrate capacitance stays out of the step.
Xcp0_0 plate_p0 p sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28   $ 8.5 fF step, enlarged for the fixed resistor and junction load of a lone unit
Xcn0_0 plate_n0 n sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
Xsw0a plate_p0 b0 plate_n0 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ 6 um fingers, 12 um a unit for Q above 40 at 4 GHz
Xsw0b plate_n0 b0 plate_p0 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ mirrored half, equal junctions on both plates
Xpd0p plate_p0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, discharges the plate at turn-on
Xpd0n plate_n0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbp0 bias0 b0 hold hold sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 1 um for the 1.1 V of drive it gets from hold
Xbn0 bias0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* An off bit holds its plates at hold through xhigh_po, which keeps these runs short at 2 kohm/sq.
Xr0p plate_p0 bias0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=84   $ 619 kohm, about 20 ns to hold and a Q of 65 at code 0
Xr0n plate_n0 bias0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=84

* BIT 1
Xcp1_0 plate_p1 p sky130_fd_pr__cap_mim_m3_1 w=3.19 l=3.19   $ 2 units, trimmed for this bit's share of fixed load
Xcp1_1 plate_p1 p sky130_fd_pr__cap_mim_m3_1 w=3.19 l=3.19
Xcn1_0 plate_n1 n sky130_fd_pr__cap_mim_m3_1 w=3.19 l=3.19
Xcn1_1 plate_n1 n sky130_fd_pr__cap_mim_m3_1 w=3.19 l=3.19
Xsw1a plate_p1 b1 plate_n1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16   $ 6 um fingers, 12 um a unit for Q above 40 at 4 GHz
Xsw1b plate_n1 b1 plate_p1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16   $ mirrored half, equal junctions on both plates
Xpd1p plate_p1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as bit 0
Xpd1n plate_n1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbp1 bias1 b1 hold hold sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ as bit 0
Xbn1 bias1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr1p plate_p1 bias1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42   $ 310 kohm, same time constant as bit 0
Xr1n plate_n1 bias1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=42

* BIT 2
Xcp2_0 plate_p2 p sky130_fd_pr__cap_mim_m3_1 w=3.155 l=3.155   $ 4 units, trimmed for this bit's share of fixed load
Xcp2_1 plate_p2 p sky130_fd_pr__cap_mim_m3_1 w=3.155 l=3.155
Xcp2_2 plate_p2 p sky130_fd_pr__cap_mim_m3_1 w=3.155 l=3.155
Xcp2_3 plate_p2 p sky130_fd_pr__cap_mim_m3_1 w=3.155 l=3.155
Xcn2_0 plate_n2 n sky130_fd_pr__cap_mim_m3_1 w=3.155 l=3.155
Xcn2_1 plate_n2 n sky130_fd_pr__cap_mim_m3_1 w=3.155 l=3.155
Xcn2_2 plate_n2 n sky130_fd_pr__cap_mim_m3_1 w=3.155 l=3.155
Xcn2_3 plate_n2 n sky130_fd_pr__cap_mim_m3_1 w=3.155 l=3.155
Xsw2a plate_p2 b2 plate_n2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74   $ 6 um fingers, 12 um a unit for Q above 40 at 4 GHz
Xsw2b plate_n2 b2 plate_p2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74   $ mirrored half, equal junctions on both plates
Xpd2p plate_p2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as bit 0
Xpd2n plate_n2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbp2 bias2 b2 hold hold sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ as bit 0
Xbn2 bias2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr2p plate_p2 bias2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=21   $ 155 kohm, same time constant as bit 0
Xr2n plate_n2 bias2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=21

* BIT 3
Xcp3_0 plate_p3 p sky130_fd_pr__cap_mim_m3_1 w=3.145 l=3.145   $ 8 units, trimmed for this bit's share of fixed load
Xcp3_1 plate_p3 p sky130_fd_pr__cap_mim_m3_1 w=3.145 l=3.145
Xcp3_2 plate_p3 p sky130_fd_pr__cap_mim_m3_1 w=3.145 l=3.145
Xcp3_3 plate_p3 p sky130_fd_pr__cap_mim_m3_1 w=3.145 l=3.145
Xcp3_4 plate_p3 p sky130_fd_pr__cap_mim_m3_1 w=3.145 l=3.145
Xcp3_5 plate_p3 p sky130_fd_pr__cap_mim_m3_1 w=3.145 l=3.145
Xcp3_6 plate_p3 p sky130_fd_pr__cap_mim_m3_1 w=3.145 l=3.145
Xcp3_7 plate_p3 p sky130_fd_pr__cap_mim_m3_1 w=3.145 l=3.145
Xcn3_0 plate_n3 n sky130_fd_pr__cap_mim_m3_1 w=3.145 l=3.145
Xcn3_1 plate_n3 n sky130_fd_pr__cap_mim_m3_1 w=3.145 l=3.145
Xcn3_2 plate_n3 n sky130_fd_pr__cap_mim_m3_1 w=3.145 l=3.145
Xcn3_3 plate_n3 n sky130_fd_pr__cap_mim_m3_1 w=3.145 l=3.145
Xcn3_4 plate_n3 n sky130_fd_pr__cap_mim_m3_1 w=3.145 l=3.145
Xcn3_5 plate_n3 n sky130_fd_pr__cap_mim_m3_1 w=3.145 l=3.145
Xcn3_6 plate_n3 n sky130_fd_pr__cap_mim_m3_1 w=3.145 l=3.145
Xcn3_7 plate_n3 n sky130_fd_pr__cap_mim_m3_1 w=3.145 l=3.145
Cwp3 plate_p3 vss 1f   $ wire 10 um
Cwn3 plate_n3 vss 1f   $ wire 10 um
Xsw3a plate_p3 b3 plate_n3 vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9   $ 6 um fingers, 12 um a unit for Q above 40 at 4 GHz
Xsw3b plate_n3 b3 plate_p3 vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9   $ mirrored half, equal junctions on both plates
Xpd3p plate_p3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ scaled with the plate, turn-on within 5 ns
Xpd3n plate_n3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xbp3 bias3 b3 hold hold sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ under a tenth of the resistors at 1.1 V of drive, so it does not slow the turn-off
Xbn3 bias3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xr3p plate_p3 bias3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=10.5   $ 77 kohm, same time constant as bit 0
Xr3n plate_n3 bias3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=10.5

* BIT 4
Xcp4_0 plate_p4 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14   $ 16 units, 8.5 fF step each
Xcp4_1 plate_p4 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp4_2 plate_p4 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp4_3 plate_p4 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp4_4 plate_p4 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp4_5 plate_p4 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp4_6 plate_p4 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp4_7 plate_p4 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp4_8 plate_p4 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp4_9 plate_p4 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp4_10 plate_p4 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp4_11 plate_p4 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp4_12 plate_p4 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp4_13 plate_p4 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp4_14 plate_p4 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp4_15 plate_p4 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn4_0 plate_n4 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn4_1 plate_n4 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn4_2 plate_n4 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn4_3 plate_n4 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn4_4 plate_n4 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn4_5 plate_n4 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn4_6 plate_n4 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn4_7 plate_n4 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn4_8 plate_n4 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn4_9 plate_n4 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn4_10 plate_n4 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn4_11 plate_n4 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn4_12 plate_n4 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn4_13 plate_n4 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn4_14 plate_n4 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn4_15 plate_n4 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Cwp4 plate_p4 vss 2f   $ wire 20 um
Cwn4 plate_n4 vss 2f   $ wire 20 um
Xsw4a plate_p4 b4 plate_n4 vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22   $ 6 um fingers, 12 um a unit for Q above 40 at 4 GHz
Xsw4b plate_n4 b4 plate_p4 vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22   $ mirrored half, equal junctions on both plates
Xpd4p plate_p4 b4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ scaled with the plate
Xpd4n plate_n4 b4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbp4 bias4 b4 hold hold sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ scaled with the resistors
Xbn4 bias4 b4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xr4p plate_p4 bias4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=5.25   $ 38 kohm, same time constant as bit 0
Xr4n plate_n4 bias4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=5.25

* BIT 5
Xcp5_0 plate_p5 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14   $ 32 units, 8.5 fF step each
Xcp5_1 plate_p5 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp5_2 plate_p5 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp5_3 plate_p5 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp5_4 plate_p5 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp5_5 plate_p5 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp5_6 plate_p5 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp5_7 plate_p5 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp5_8 plate_p5 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp5_9 plate_p5 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp5_10 plate_p5 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp5_11 plate_p5 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp5_12 plate_p5 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp5_13 plate_p5 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp5_14 plate_p5 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp5_15 plate_p5 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp5_16 plate_p5 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp5_17 plate_p5 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp5_18 plate_p5 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp5_19 plate_p5 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp5_20 plate_p5 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp5_21 plate_p5 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp5_22 plate_p5 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp5_23 plate_p5 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp5_24 plate_p5 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp5_25 plate_p5 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp5_26 plate_p5 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp5_27 plate_p5 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp5_28 plate_p5 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp5_29 plate_p5 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp5_30 plate_p5 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp5_31 plate_p5 p sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn5_0 plate_n5 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn5_1 plate_n5 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn5_2 plate_n5 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn5_3 plate_n5 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn5_4 plate_n5 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn5_5 plate_n5 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn5_6 plate_n5 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn5_7 plate_n5 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn5_8 plate_n5 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn5_9 plate_n5 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn5_10 plate_n5 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn5_11 plate_n5 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn5_12 plate_n5 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn5_13 plate_n5 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn5_14 plate_n5 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn5_15 plate_n5 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn5_16 plate_n5 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn5_17 plate_n5 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn5_18 plate_n5 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn5_19 plate_n5 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn5_20 plate_n5 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn5_21 plate_n5 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn5_22 plate_n5 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn5_23 plate_n5 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn5_24 plate_n5 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn5_25 plate_n5 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn5_26 plate_n5 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn5_27 plate_n5 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn5_28 plate_n5 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn5_29 plate_n5 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn5_30 plate_n5 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn5_31 plate_n5 n sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Cwp5 plate_p5 vss 4f   $ wire 40 um
Cwn5 plate_n5 vss 4f   $ wire 40 um
Xsw5a plate_p5 b5 plate_n5 vss sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=32 ad=27.84 as=29.58 pd=201.28 ps=213.86   $ 6 um fingers, 12 um a unit for Q above 40 at 4 GHz
Xsw5b plate_n5 b5 plate_p5 vss sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=32 ad=27.84 as=29.58 pd=201.28 ps=213.86   $ mirrored half, equal junctions on both plates
Xpd5p plate_p5 b5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ scaled with the plate
Xpd5n plate_n5 b5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbp5 bias5 b5 hold hold sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ scaled with the resistors
Xbn5 bias5 b5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xr5p plate_p5 bias5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.625   $ 19 kohm, same time constant as bit 0
Xr5n plate_n5 bias5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.625

.ends bank
