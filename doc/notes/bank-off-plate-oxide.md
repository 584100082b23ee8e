# bank: off switches overstressed by the plate level

An off bit held its plates at vdd through the xhigh_po resistors, and the tank swing rides on top of that level.
In a scratch transient of the QVCO at ff (signoff sim, schematic, both banks, codes 0, 21, 42 and 63 at vctrl 0.40 and 1.30 V) an off plate swung from 1.35 to 2.24 V, so the switch and pull-down gates at 0 V saw up to 2.24 V of oxide voltage against the 1.95 V that the 1.8 V devices allow.
The plate swing is about 0.45 V each way, so any DC level between roughly 0.5 and 1.5 V keeps both the oxide and the junctions safe.

We first tried a source follower from a resistive divider as the off level, with the bias inverters' pfets working from it.
The follower sat at 0.78 V, and with a pfet source that low the bias pfets had under 1 V of drive, so bit 5 had not recovered from its turn-off kick 64 ns after b5 fell.

The fix is a diode-connected pfet (Xhold, 16 um) from vdd with a 100 kohm bleed, which gives a level named hold a pfet threshold below vdd.
The bias inverters' pfets now have their source and body on hold, and were widened for the lower drive (1, 1, 1, 4, 8 and 16 um for bits 0 to 5).
The bleed draws 10 uA a bank.

| corner | hold (V) |
|---|---|
| tt | 1.10 |
| ss | 1.15 |
| ff | 1.11 |

These come from a scratch .op and transient of the bank alone with the tank nodes at 0.9 V (schematic).
The same QVCO transient at ff, rerun on the schematic as matched to the layout, reads at most 1.45 V across an off device's oxide, and the off plates stay above 0.58 V.
The largest oxide voltage in the bank is now on the on switches, 1.90 V from a gate at vdd to a plate that dips 14 mV below ground.

Turn-off is slower than before.
With b5 falling at tt, plate_p5 reaches 89% of its final level 64 ns later (the 8 reference cycles that the logic waits after a code change), where it used to reach 95% of vdd in 59 ns.
The 0.12 V left at that point moves the bit 5 off capacitance by about 1 fF, near 0.1 LSB.

The bank bench after the change (signoff sim at each corner, schematic) still meets its rows, where it read 3.563, 4.595 and 0.588 at tt before:

| corner | f_low_ghz | f_high_ghz | overlap_min |
|---|---|---|---|
| tt | 3.569 | 4.564 | 0.523 |
| ss | 3.374 | 4.431 | 0.520 |
| ff | 3.801 | 4.752 | 0.635 |

After the layout match (wire loads out, units re-trimmed on the extracted steps) the same bench, run on the QVCO core of 811c009, reads:

| corner | f_low_ghz | f_high_ghz | overlap_min |
|---|---|---|---|
| tt | 3.583 | 4.600 | 0.569 |
| ss | 3.371 | 4.455 | 0.399 |
| ff | 3.798 | 4.772 | 0.589 |

The least ss overlap is now at pair 29, down from 0.520 before the match. The schematic's small bits now carry area meant for the layout's wiring, which may explain it, but this was not traced.
An earlier ss run of the same schematic, on a QVCO core then being changed, read -0.557 from one point (code 52 at 1.30 V) that came out 50 MHz low, and the same code gave 3.541 GHz in a rerun of the sequence.

