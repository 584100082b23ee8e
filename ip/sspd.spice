.subckt sspd in_p in_n smp hold_p hold_n vdd vss

* SAMPLING EDGE
* The CML common mode sits near 1.4 V, so the switches are PMOS and open on
* the rising edge of smpb, which is the falling edge of smp.
xinvn smpb smp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sized for a 25 ps edge into two switch gates
xinvp smpb smp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_smpb smpb vss 2f ; wire 20 um

* SWITCHES
xswp hold_p smpb in_p vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; 470 ohm on, 23 ps with the hold cap
xswn hold_n smpb in_n vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* HOLD CAPACITORS
xchp hold_p vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 50 fF, five times the switch charge
xchn hold_n vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.ends sspd
