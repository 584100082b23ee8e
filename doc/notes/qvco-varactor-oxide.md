# QVCO: varactor gate oxide above 1.95 V

Each varactor unit is an nfet_01v8 with drain and source on vctrl and its body at vss. Its gate takes the tank swing through a 0.5 pF MIM and its DC through 10 kohm from a bias tap.

## Failure

The first bias put the three units of each side at 1.0 V, 1.4 V and vdd. The divider was switched at its bottom, so while the core was off all three gates sat at vdd and the tank sat low. At enable the tank's common mode stepped up by about 0.65 V and kicked the gates. qvco_start read 2.20 V at tt, 2.03 V at ss and 2.30 V at ff during start-up (schematic), and the unit biased at 1.4 V reached 2.00 V at ff.

The steady state was no better. The gates swing up to 0.57 V above their tap at ff with coil_q 12, and a 5 ns scratch run at ff read 2.33 V from gate to body on the unit at vdd before its gate had settled. The gate to body voltage is what limits the bias. vctrl is at least 0.40 V, so at the gate's peak the gate to channel voltage is the smaller of the two.

## Fix

- The divider is switched at its top by a pfet on enb, so every gate sits at vss while the core is off and rises with the tank at enable.
- All three units share one tap at 0.70 vdd (1.32 V at ff). With the swing this large each unit is spread over most of the control range, so a spread of the taps moved no capacitance into the slope and only took capacitance away at vctrl 0.40 V. In 5 ns scratch runs at tt with ideal taps, taps at 0.65, 0.68 and 0.71 vdd gave bands 4 to 7 MHz narrower than one tap at 0.71 vdd.
- The divider is 20 kohm. A first version of 60 kohm was a 12 kohm source for the twelve gates' 6 pF of coupling capacitance.

## Slow gate bias after start

When the tank starts, its common mode drops from the operating point by about 0.2 V at ff (0.72 V to 0.51 V), and the AC-coupled gates drop with it. They return to the tap through their resistors. With the 60 kohm divider the time constant was about 70 ns, and a 5 ns transient read the gates 0.15 V under their settled level. The first choice of tap (0.76 vdd) was made from such short runs. It read 1.89 V at ff but would have settled near 1.96 V. With the 20 kohm divider the tap settles in about 150 ns.

The PMOS gates do the same through pgb and vbp, and the bias block drives vbp from about 50 kohm. With the block's vbp on the core, the oxide bench at ff read the varactors at 1.884 V after 250 ns, against 1.898 V with vbp buffered from the block, and the 20 ns comparison did not flag the difference. The oxide bench therefore buffers vbp, which carries no DC once settled. It reads its last 5 ns after 250 ns (code 0) or 150 ns (code 63), and it fails a run whose peak is still moving.

Note that the bank bench reads each band 4 ns after its operating point, so it sees the gate tap about 0.15 V under its settled level (1.15 V against 1.30 V at tt in a scratch run). Its bands are those of the first few ns after enable, not those of a settled loop.

## Results

Every figure below is from the schematic, with the bias block, at commit 811c009 of the core.

| Run | tt | ss | ff |
|---|---|---|---|
| oxide bench, oxide_peak_v | 1.817 V | 1.725 V | 1.906 V |
| oxide bench, varactors alone | 1.792 V | 1.689 V | 1.898 V |
| qvco_start, varactor_oxide_max_v during start-up | 1.598 V | 1.439 V | 1.742 V |

The peak of the oxide bench is on the bank's on switches at code 63 at every corner (gate at vdd against a plate that dips under vss). The varactors peak at code 0.

The bank bench at tt reads 3.583 to 4.600 GHz with a least overlap of 0.569 and a narrowest band of 34.0 MHz. A scratch run of the same bench with the former bias on the same bank read 0.606 and 37.0 MHz. The tuning curve flattens above about 1.1 V, because a unit whose gate stays under 1.95 V can no longer invert with its channel at 1.1 V or more. Settled runs of 120 ns at tt (scratch, tap at 0.72 vdd) gave monotonic curves over 0.40 to 1.30 V at codes 31 and 63, with ranges of 64 and 47 MHz and slopes of 11 and 6 MHz/V between 1.15 and 1.30 V.

At ff with 125 C, which is not one of the specification's corners, the bias block gives the core 10.3 mA against 6.1 mA at -40 C (qvco_start). The oxide bench run there by hand (`--at temp=125`) reads 1.971 V on the varactors and 1.964 V on the bank's off switches, both at code 0, so the margin at the ff corner depends on its -40 C.

## One tap against the loop

The single tap held the oxide but broke the loop. At tt the model's bands read 102, 74, 23 and 3 MHz/V over the four steps of the vctrl grid at code 32, so Kvco at the bands' lock points ran from 23 to 104 MHz/V. The model, run on the parameters that a loop bench at tt measured (schematic, `signoff sim ... loop --corner tt`), read loop_bw 2.36 MHz, a phase margin of 48.8 deg at the band of highest Kvco, and several cold starts and relocks that did not settle. The same loop bench read agreement 32.7 %.

The gate to body voltage is the limit because the body sits at vss while vctrl is at least 0.40 V. Two further attempts moved the body (each a scratch worktree run of the schematic with the bias block):

| Attempt | oxide_peak_v, ff | band_overlap, tt | Kvco at tt (MHz/V) | loop_bw at tt (MHz) |
|---|---|---|---|---|
| body on vctrl, taps 0.53, 0.72, 0.90 vdd | 2.208 V (bench still read body at vss) | -0.082 | | |
| body at 0.22 vdd in own p-wells, taps 0.55, 0.75, 0.92 vdd | 1.906 V | 0.369 | 23.2 to 74.8 | 2.34 |
| body at 0.22 vdd in own p-wells, taps 0.62, 0.80, 0.96 vdd | 1.909 V | | 56.5 to 75.9 | 5.45 to 7.19 |

With the body on vctrl the units lost the body effect that spreads their curve, and the bands no longer overlapped. With the body at 0.22 vdd (0.40 V at tt) the gate may sit 0.4 V higher for the same oxide, so the units invert up to the top of the control range again. The last row is the design: the model bench at tt reads phase margin 55.4 deg, cold_start 15.0 us, relock 230 ns at 125 C and supply_jitter 2.70 ps. The varactors sit in p-wells of their own inside the deep n-well, held at vvb from the divider, and the well at vctrl's lowest 0.40 V carries no forward current.
