.subckt bank p n b0 b1 b2 b3 b4 b5 vdd vss

* OFF-PLATE LEVEL
* An off plate swings about 0.45 V each way about its DC level at ff. Held at vdd, that put 2.4 V on
* the off switches' gate oxide, so the plates are held a pfet threshold below vdd (1.1 V at tt).
Xhold hold hold vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74   $ diode, sources a bit 5 turn-off with 0.16 V of droop
Xrl hold vss vss sky130_fd_pr__res_xhigh_po_0p35 l=13.5   $ 100 kohm, 10 uA sets the level and the recovery after a turn-off

* BIT 0
* The MIM top plate (c0) faces the tank and the bottom plate (c1) the switch. The bottom plate's
* substrate capacitance is then shorted by an on switch and in series with an off unit, not fixed on the tank.
Xcp0_0 p plate_p0 sky130_fd_pr__cap_mim_m3_1 w=3.48 l=3.48   $ one LSB, enlarged for the fixed resistor, junction and wiring load of a lone unit
Xcn0_0 n plate_n0 sky130_fd_pr__cap_mim_m3_1 w=3.48 l=3.48
Xsw0 plate_p0 b0 plate_n0 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=9.16 ps=9.16   $ 12 um a unit for Q above 40 at 4 GHz, in an odd number of fingers so each plate gets one outer strip
Xpd0p plate_p0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, discharges the plate at turn-on
Xpd0n plate_n0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbp0 bias0 b0 hold hold sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 1 um for the 1.1 V of drive it gets from hold
Xbn0 bias0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* An off bit holds its plates at hold through xhigh_po, which keeps these runs short at 2 kohm/sq.
* They are the kit's 0.35 um device that Magic draws and extracts, and the layout's snakes give these lengths.
Xr0p plate_p0 bias0 vss sky130_fd_pr__res_xhigh_po_0p35 l=84   $ 619 kohm, about 20 ns to hold and a Q of 65 at code 0
Xr0n plate_n0 bias0 vss sky130_fd_pr__res_xhigh_po_0p35 l=84

* BIT 1
Xcp1_0 p plate_p1 sky130_fd_pr__cap_mim_m3_1 w=3.32 l=3.32   $ 2 units, trimmed on the extracted layout for this bit's share of fixed load
Xcp1_1 p plate_p1 sky130_fd_pr__cap_mim_m3_1 w=3.32 l=3.32
Xcn1_0 n plate_n1 sky130_fd_pr__cap_mim_m3_1 w=3.32 l=3.32
Xcn1_1 n plate_n1 sky130_fd_pr__cap_mim_m3_1 w=3.32 l=3.32
Xsw1 plate_p1 b1 plate_n1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=3 ad=4.64 as=4.64 pd=17.16 ps=17.16   $ as bit 0
Xpd1p plate_p1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as bit 0
Xpd1n plate_n1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbp1 bias1 b1 hold hold sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ as bit 0
Xbn1 bias1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr1p plate_p1 bias1 vss sky130_fd_pr__res_xhigh_po_0p35 l=42   $ 310 kohm, same time constant as bit 0
Xr1n plate_n1 bias1 vss sky130_fd_pr__res_xhigh_po_0p35 l=42

* BIT 2
Xcp2_0 p plate_p2 sky130_fd_pr__cap_mim_m3_1 w=3.23 l=3.23   $ 4 units, as bit 1
Xcp2_1 p plate_p2 sky130_fd_pr__cap_mim_m3_1 w=3.23 l=3.23
Xcp2_2 p plate_p2 sky130_fd_pr__cap_mim_m3_1 w=3.23 l=3.23
Xcp2_3 p plate_p2 sky130_fd_pr__cap_mim_m3_1 w=3.23 l=3.23
Xcn2_0 n plate_n2 sky130_fd_pr__cap_mim_m3_1 w=3.23 l=3.23
Xcn2_1 n plate_n2 sky130_fd_pr__cap_mim_m3_1 w=3.23 l=3.23
Xcn2_2 n plate_n2 sky130_fd_pr__cap_mim_m3_1 w=3.23 l=3.23
Xcn2_3 n plate_n2 sky130_fd_pr__cap_mim_m3_1 w=3.23 l=3.23
Xsw2 plate_p2 b2 plate_n2 vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=7 ad=7.9543 as=7.9543 pd=16.034 ps=16.034   $ as bit 0
Xpd2p plate_p2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as bit 0
Xpd2n plate_n2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbp2 bias2 b2 hold hold sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ as bit 0
Xbn2 bias2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xr2p plate_p2 bias2 vss sky130_fd_pr__res_xhigh_po_0p35 l=21   $ 155 kohm, same time constant as bit 0
Xr2n plate_n2 bias2 vss sky130_fd_pr__res_xhigh_po_0p35 l=21

* BIT 3
Xcp3_0 p plate_p3 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17   $ 8 units, as bit 1
Xcp3_1 p plate_p3 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xcp3_2 p plate_p3 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xcp3_3 p plate_p3 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xcp3_4 p plate_p3 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xcp3_5 p plate_p3 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xcp3_6 p plate_p3 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xcp3_7 p plate_p3 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xcn3_0 n plate_n3 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xcn3_1 n plate_n3 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xcn3_2 n plate_n3 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xcn3_3 n plate_n3 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xcn3_4 n plate_n3 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xcn3_5 n plate_n3 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xcn3_6 n plate_n3 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xcn3_7 n plate_n3 sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
Xsw3 plate_p3 b3 plate_n3 vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=15 ad=14.848 as=14.848 pd=17.44 ps=17.44   $ as bit 0
Xpd3p plate_p3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ scaled with the plate, turn-on within 5 ns
Xpd3n plate_n3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xbp3 bias3 b3 hold hold sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   $ under a tenth of the resistors at 1.1 V of drive, so it does not slow the turn-off
Xbn3 bias3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xr3p plate_p3 bias3 vss sky130_fd_pr__res_xhigh_po_0p35 l=10.5   $ 77 kohm, same time constant as bit 0
Xr3n plate_n3 bias3 vss sky130_fd_pr__res_xhigh_po_0p35 l=10.5

* BIT 4
Xcp4_0 p plate_p4 sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14   $ 16 units, one LSB each
Xcp4_1 p plate_p4 sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp4_2 p plate_p4 sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp4_3 p plate_p4 sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp4_4 p plate_p4 sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp4_5 p plate_p4 sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp4_6 p plate_p4 sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp4_7 p plate_p4 sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp4_8 p plate_p4 sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp4_9 p plate_p4 sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp4_10 p plate_p4 sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp4_11 p plate_p4 sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp4_12 p plate_p4 sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp4_13 p plate_p4 sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp4_14 p plate_p4 sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcp4_15 p plate_p4 sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn4_0 n plate_n4 sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn4_1 n plate_n4 sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn4_2 n plate_n4 sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn4_3 n plate_n4 sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn4_4 n plate_n4 sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn4_5 n plate_n4 sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn4_6 n plate_n4 sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn4_7 n plate_n4 sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn4_8 n plate_n4 sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn4_9 n plate_n4 sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn4_10 n plate_n4 sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn4_11 n plate_n4 sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn4_12 n plate_n4 sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn4_13 n plate_n4 sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn4_14 n plate_n4 sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xcn4_15 n plate_n4 sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
Xsw4 plate_p4 b4 plate_n4 vss sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=31 ad=28.7381 as=28.7381 pd=21.667 ps=21.667   $ as bit 0
Xpd4p plate_p4 b4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ scaled with the plate
Xpd4n plate_n4 b4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbp4 bias4 b4 hold hold sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ scaled with the resistors
Xbn4 bias4 b4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xr4p plate_p4 bias4 vss sky130_fd_pr__res_xhigh_po_0p35 l=5.25   $ 38 kohm, same time constant as bit 0
Xr4n plate_n4 bias4 vss sky130_fd_pr__res_xhigh_po_0p35 l=5.25

* BIT 5
Xcp5_0 p plate_p5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13   $ 32 units, one LSB each
Xcp5_1 p plate_p5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcp5_2 p plate_p5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcp5_3 p plate_p5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcp5_4 p plate_p5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcp5_5 p plate_p5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcp5_6 p plate_p5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcp5_7 p plate_p5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcp5_8 p plate_p5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcp5_9 p plate_p5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcp5_10 p plate_p5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcp5_11 p plate_p5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcp5_12 p plate_p5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcp5_13 p plate_p5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcp5_14 p plate_p5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcp5_15 p plate_p5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcp5_16 p plate_p5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcp5_17 p plate_p5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcp5_18 p plate_p5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcp5_19 p plate_p5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcp5_20 p plate_p5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcp5_21 p plate_p5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcp5_22 p plate_p5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcp5_23 p plate_p5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcp5_24 p plate_p5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcp5_25 p plate_p5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcp5_26 p plate_p5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcp5_27 p plate_p5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcp5_28 p plate_p5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcp5_29 p plate_p5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcp5_30 p plate_p5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcp5_31 p plate_p5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcn5_0 n plate_n5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcn5_1 n plate_n5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcn5_2 n plate_n5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcn5_3 n plate_n5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcn5_4 n plate_n5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcn5_5 n plate_n5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcn5_6 n plate_n5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcn5_7 n plate_n5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcn5_8 n plate_n5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcn5_9 n plate_n5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcn5_10 n plate_n5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcn5_11 n plate_n5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcn5_12 n plate_n5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcn5_13 n plate_n5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcn5_14 n plate_n5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcn5_15 n plate_n5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcn5_16 n plate_n5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcn5_17 n plate_n5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcn5_18 n plate_n5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcn5_19 n plate_n5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcn5_20 n plate_n5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcn5_21 n plate_n5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcn5_22 n plate_n5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcn5_23 n plate_n5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcn5_24 n plate_n5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcn5_25 n plate_n5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcn5_26 n plate_n5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcn5_27 n plate_n5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcn5_28 n plate_n5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcn5_29 n plate_n5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcn5_30 n plate_n5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xcn5_31 n plate_n5 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13
Xsw5_0 plate_p5 b5 plate_n5 vss sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=31 ad=28.7381 as=28.7381 pd=21.667 ps=21.667   $ as bit 0, split in two to fit the column
Xsw5_1 plate_p5 b5 plate_n5 vss sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=31 ad=28.7381 as=28.7381 pd=21.667 ps=21.667
Xpd5p plate_p5 b5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ scaled with the plate
Xpd5n plate_n5 b5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbp5 bias5 b5 hold hold sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74   $ scaled with the resistors
Xbn5 bias5 b5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xr5p plate_p5 bias5 vss sky130_fd_pr__res_xhigh_po_0p35 l=2.625   $ 19 kohm, same time constant as bit 0
Xr5n plate_n5 bias5 vss sky130_fd_pr__res_xhigh_po_0p35 l=2.625

.ends bank
