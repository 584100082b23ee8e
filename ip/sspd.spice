.subckt sspd in_p in_n smp hold_p hold_n vdd vss

* SAMPLING EDGE
* The CML common mode sits near vdd - 0.2 V, so the switches are PMOS and open on
* the rising edge of smpb, which is the falling edge of smp.
xinvn smpb smp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; half the pfet, starts the track phase
xinvp smpb smp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; sets the sampling edge into two 16 um switch gates
cw_smpb smpb vss 2f ; wire 20 um

* SWITCHES
* 400 ohm at ss with 1.3 V on the source. A wider switch adds more drain and gate
* capacitance than it saves in resistance. The ac transfer at ss is within 1%
* from 12 to 16 um and falls beyond, and the wider end keeps the resistance
* lower where the input swings down.
xswp hold_p smpb in_p vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; drain on the hold side, two of five diffusions
xswn hold_n smpb in_n vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* DUMMY SWITCHES
* An opening switch leaves its channel charge and overlap kick on the hold node,
* which then sat 0.47 V above the CML common mode (2.08 V at tt, above vdd).
* Half-size dummies shorted on each hold node take that charge back. They are
* driven from smpb through one more inverter, so they turn on only after the
* switches have opened and draw all their charge from the hold side.
xinvdn smpd smpb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half of xinvn for half the gate load
xinvdp smpd smpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp hold_p smpd hold_p vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=16.58 ; half of xswp
xdn hold_n smpd hold_n vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=16.58

* HOLD CAPACITANCE
* There is no separate hold capacitor. The pump's input gates, the switch drain,
* the dummy and the wire give 40 to 42 fF a side (model bench, tt to ss), which
* with the switch and 300 ohm of CML output impedance puts omega R C near 0.7
* at ss and 4 GHz. Every added femtofarad costs gain, and kT/C on 40 fF is only
* 0.4 mV at 125 C.

.ends sspd
