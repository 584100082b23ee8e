.subckt sspump hold_p hold_n pulse en ibias vctrl vdd vss

* ENABLE AND PULSE PHASES
xen en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1
xnd pulse en vss vss vdd vdd pnb sky130_fd_sc_hd__nand2_4 ; drives the pass gate into ponb
xpi pnb vss vss vdd vdd pon sky130_fd_sc_hd__inv_4 ; about 25 fF of switch gates
* The always-on pass gate gives ponb about the delay of the inverter that
* makes pon, and the weak cross-coupled pair pulls the two crossings together,
* so that the switches and their dummies below change state at one instant.
xtdn ponb vdd pnb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; delay of xpi
xtdp ponb vss pnb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xxa pon vss vss vdd vdd ponb sky130_fd_sc_hd__inv_1 ; weak against xpi and xnd
xxb ponb vss vss vdd vdd pon sky130_fd_sc_hd__inv_1

* BIAS INPUT
xbd ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; wide, so the bias sink keeps its headroom
xbc ibias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; clamp, minimum

* TAIL BIAS
* nb runs at the current density of the constant-gm reference device (8/2 at
* 20 uA), so the tails follow that reference.
xb1 nb ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 10 uA
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; half the reference device
xnbc nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; clamp, minimum

* CASCODE BIAS
xb2 vcn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 5 uA
xcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; mirror Vgs plus one overdrive
xcnc vcn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; clamp, minimum
xb3 vcp nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5 uA
xcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror Vgs plus one overdrive
xcpc vcp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; clamp, minimum

* INPUT PAIR
* Q_design = 5 MHz / (13 kohm * 50 MHz/V * 125 MHz) = 61.5 fC/rad. The held
* slope is about 0.2 V/rad, so the pair needs Gm near 0.3 mS for the 1.000 ns
* pulse. The held nodes sit near the CML common mode, which leaves the pair's
* drains some 0.45 V above its sources at tt.
* The split tails keep the DC drop off the degeneration resistor.
xm1 g1 hold_p s1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; half the reference density, for gm at 30 uA
xm2 g2 hold_n s2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrs s1 s2 vss sky130_fd_pr__res_high_po w=1 l=3 ; trims Gm, 2/gm of the pair dominates
xt1 s1 nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 ; 30 uA, the pump's 0.2 mA budget
xt2 s2 nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 ; 30 uA

* PMOS MIRRORS
* The header cuts the low-Vt mirrors' off-state leakage into ou at 125 C.
xph vp enb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; 27 mV at 130 uA
xpa1 a1 g1 vp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; wide for headroom at vctrl 1.3 V
xpc1 g1 vcp a1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; shortest low-Vt pfet
xpa2 a2 g2 vp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xpc2 g2 vcp a2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xgc1 g1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; clamp, minimum
xgc2 g2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* DOWN PATH
xpm1 a3 g1 vp vdd sky130_fd_pr__pfet_01v8_lvt w=16.8 l=0.5 nf=2 ad=2.44 as=4.87 pd=17.38 ps=34.76 ; 1.05 times xpa1, centres the charge per radian on its design value
xpcm1 d1 vcp a3 vdd sky130_fd_pr__pfet_01v8_lvt w=16.8 l=0.35 nf=2 ad=2.44 as=4.87 pd=17.38 ps=34.76
xnc1 d1 vcn b1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; short, d1 must settle within the hold time
xnm1 b1 d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdc1 d1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; clamp, minimum
xno1 b2 d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of xnm1, sinks i1
xnco1 od vcn b2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* UP PATH
xpo2 a4 g2 vp vdd sky130_fd_pr__pfet_01v8_lvt w=16.8 l=0.5 nf=2 ad=2.44 as=4.87 pd=17.38 ps=34.76 ; as xpm1, sources i2
xpco2 ou vcp a4 vdd sky130_fd_pr__pfet_01v8_lvt w=16.8 l=0.35 nf=2 ad=2.44 as=4.87 pd=17.38 ps=34.76
* When disabled a4 is held low, so the n-well junction leakage of the
* floating low-Vt stack goes to vss and not through ou into vctrl.
xa4c a4 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; clamp, minimum

* OUTPUT STEERING
xsun ou pon vctrl vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low Vt, the pass gates sit near mid-supply
xsup ou ponb vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.1 V drop at 50 uA and vctrl 1.3 V
xsdn od pon vctrl vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsdp od ponb vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Half-size dummies on vctrl take back the channel charge and the overlap
* kick of the pass gates at both edges.
xmn vctrl ponb vctrl vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half of xsun plus xsdn
xmp vctrl pon vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; half of xsup plus xsdp

* IDLE PATH
* Between pulses ou and od both run into vrep, which a follower holds at
* vctrl, so that they meet vctrl at every pulse with no charge to share. The up
* source feeds the down sink through vrep, and the follower carries only the
* difference, Gm times the held sample.
xrun ou ponb vrep vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as the pass gate, so the drops on ou and od cancel
xrup ou pon vrep vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrdn od ponb vrep vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrdp od pon vrep vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcrep vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF holds vrep through the switching edges

* FOLLOWER
* Two stages, because vrep must stay within a few mV of vctrl while it
* carries the held sample's current. The output resistance of a one-stage
* follower moves ou and od with the sample, which adds charge in phase with it
* (17 % more charge per radian at tt). The low-Vt pfet pair reaches both ends
* of the settling range.
xft ft ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 5 uA
xf1 fd vrep ft vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; weak inversion at 2.5 uA
xf2 fo vctrl ft vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; small gate on vctrl
xfd fd fd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfm fo fd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfdc fd enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; clamp, minimum
xfoc fo enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; clamp, minimum
xftc ft enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; clamp, minimum
xos vrep ibias vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=0.5 nf=4 ad=7.54 as=11.31 pd=53.16 ps=79.74 ; 65 uA, all that od can draw, with the up source off
xo vrep fo vss vss sky130_fd_pr__nfet_01v8 w=26 l=1 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16 ; 26 times xfd, as the currents
xcc fo vrep sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 0.1 pF Miller, the second pole on vrep's 0.2 pF

* STANDBY
* When disabled, vrep is tied to vctrl, so ou and od sit at vctrl and the
* off pass gates see no drain voltage.
xtn vrep enb vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long, the off leakage at 125 C
xtp vrep en vctrl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends sspump
