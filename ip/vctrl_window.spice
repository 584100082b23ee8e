.subckt vctrl_window vctrl vmid en high low vdd vss

* ENABLE
xinv en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1

* BIAS
* Its own 2 uA from a resistor into a diode, so the bias block keeps its outputs.
xbs rb enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch, 2 mV at 2 uA
xrb rb nb vss sky130_fd_pr__res_xhigh_po_0p35 l=80 ; 590 kohm, 2 uA at tt
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; reference diode
xnbc nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; clamp, minimum
xpm pb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of xnb into the pfet diode
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; pfet reference, 2 uA
xpbc pb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; clamp, minimum

* THRESHOLDS
* The edges sit on vmid, which the bias block holds near 0.85 V at every corner:
* vhi = vmid + 0.18 (vdd - vmid) and vlo = 0.60 vmid. Each half of the string
* carries about 2 uA, and at tt the two are equal, so vmid is not loaded.
xts top enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch, 1 mV at 2 uA
xr1 top vhi vss sky130_fd_pr__res_xhigh_po_0p35 l=52.8 ; 390 kohm
xr2 vhi vmid vss sky130_fd_pr__res_xhigh_po_0p35 l=11.6 ; 86 kohm, 0.18 of the upper half
xr3 vmid vlo vss sky130_fd_pr__res_xhigh_po_0p35 l=23.1 ; 170 kohm
xr4 vlo bot vss sky130_fd_pr__res_xhigh_po_0p35 l=34.6 ; 255 kohm, 0.60 of the lower half
xbt bot en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch, 2 mV at 2 uA

* HIGH EDGE
* An nfet pair, whose common mode reaches the upper edge. The second stage
* carries twice the mirror's share, as its pfet is twice the diode, so the
* pair is balanced at the trip.
xh1 h1 vctrl ht vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; small gate on vctrl, 17 fF
xh2 h2 vhi ht vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xht ht nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; tail, 2 uA
xhd h2 h2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror diode
xhm h1 h2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhc h1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; clamp, second stage off
xhs ho h1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice xhd
xhl ho nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 uA load
xhoc ho enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; clamp, high stays low when off
xhb ho vss vss vdd vdd high sky130_fd_sc_hd__buf_1

* LOW EDGE
* A pfet pair for the lower edge, the same stages mirrored.
xl1 l1 vctrl lt vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; small gate on vctrl, 17 fF
xl2 l2 vlo lt vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlt lt pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; tail, 2 uA
xld l2 l2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror diode
xlm l1 l2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlc l1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; clamp, second stage off
xls lo l1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice xld
xll lo pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 uA load
xloc lo en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; clamp, low stays low when off
xlb lo vss vss vdd vdd low sky130_fd_sc_hd__inv_1

cw_vctrl vctrl vss 5f ; wire 50 um

.ends vctrl_window
