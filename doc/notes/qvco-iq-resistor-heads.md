# QVCO: I/Q error from the coupling resistors

The second core read -6.18 to +6.41 deg of I/Q error at the tanks over the 16 fixed-seed samples at tt, and the first cut -3.69 to +3.59 deg, against 3 deg. The budget is 0.8 deg one sigma at the tanks. Two earlier attempts changed the coupling without finding the source.

## Sensitivities

We perturbed one device at a time in a copy of the qvco bench at tt (schematic, nominal, no mismatch) and read the tank error from 26 ns as the bench does. Threshold shifts were applied with a 10 mV source in series with the gate, resistors were lengthened with a series resistor, and capacitors were grown by 5%. Each device sits in the I core on the p side (the Q copy of the NMOS pair gave the same shift with the opposite sign). The sigma of each device is the kit's own mismatch formula for its size, and the last column adds its copies (four for the per-side devices, two for the tails) as independent draws.

| Device | Step | Shift (deg) | Kit sigma | Per device (deg) | All copies (deg) |
|---|---|---|---|---|---|
| n-well series resistor, 0.25 kohm, 2 x 0.3 um | +10 ohm | -1.96 | 7.3 ohm | 1.43 | 2.86 |
| p-well series resistor, 0.25 kohm, 2 x 0.3 um | +10 ohm | -1.58 | 7.3 ohm | 1.15 | 2.31 |
| tail mirror, 340 / 0.5 um | 10 mV | +2.89 | 0.45 mV | 0.13 | 0.18 |
| fixed tank capacitor | 5% | -10.55 | 0.037% | 0.079 | 0.16 |
| NMOS pair, 160 / 0.15 um | 10 mV | -0.70 | 0.94 mV | 0.066 | 0.13 |
| varactor units, 10 / 0.5 um | 10 mV | -0.08, -0.22, -0.22 | 1.7 mV | 0.04 each | 0.11 |
| PMOS pair, 240 / 0.15 um | 10 mV | +0.48 | 0.98 mV | 0.046 | 0.09 |
| tap capacitor c2, 0.1 pF | 5% | -2.72 | 0.067% | 0.036 | 0.07 |
| n-well bleed, 1 kohm | +50 ohm | +0.04 | 21 ohm | 0.02 | 0.04 |

c1, the coupling and gate capacitors, the tail capacitor, the tap, body, gate and varactor bias resistors, the tail switch and the bank's MSB switch each moved the error by 0.03 deg or less for the same steps.

The two coupling resistors explain the whole spread. Together they give 3.67 deg one sigma, against the 3.70 deg measured over the 16 samples of the last qvco bench run. They set the lag of each coupling path against the body or n-well capacitance, so 1% on one of them moves that path's phase and the I/Q error by 0.4 deg (p-well) to 0.5 deg (n-well). At 0.3 um long, most of their resistance is the contact head (about 160 of 250 ohm), and the kit gives the head 6.3% over the square root of its width, so each resistor has about 2.9% one sigma. The head's mismatch has its own kit parameter, apart from that of the res_high_po body, which may be why zeroing the poly resistors' mismatch in the earlier group test left most of the error. The second core doubled the coupling and halved the error from a tank imbalance, but its added n-well paths brought four more of these resistors.

## Fix

Each of the eight series resistors is now three res_high_po of 5.73 by 11.94 um in parallel, 250 ohm in all as before. The head is then a tenth of each unit, and the kit gives 0.18% one sigma for the three (0.44 ohm), so the eight resistors together should give about 0.22 deg. The wider resistors add about 25 fF of substrate capacitance each, split over their two ends. That lowered the frequency at code 32 from 3.9996 to 3.9878 GHz, and the fixed tank capacitor was trimmed from 12.6 to 12.32 um to bring it back to 4.0001 GHz (qvco bench, tt, no mismatch).

The sum of all the rows above with the new resistors is 0.39 deg one sigma.

## Results

qvco bench, 16 fixed-seed samples at tt, schematic, with the trimmed core and the bench started from the settled levels of this core (see "qvco bench: cost a sample"):

| Sample | iq_error_deg | iq_error_tap_deg | iq_error_out_deg | Frequency (GHz) |
|---|---|---|---|---|
| 1 | -0.64 | -0.47 | -1.54 | 4.0004 |
| 2 | -0.29 | -0.44 | -3.79 | 3.9997 |
| 3 | +0.82 | +0.68 | -2.97 | 4.0003 |
| 4 | -1.04 | -1.02 | -0.62 | 3.9999 |
| 5 | +0.11 | +0.05 | +1.42 | 3.9987 |
| 6 | +0.43 | +0.59 | +3.35 | 4.0009 |
| 7 | -0.03 | +0.09 | +4.52 | 3.9996 |
| 8 | +0.56 | +0.64 | -2.46 | 3.9996 |
| 9 | +0.59 | +0.42 | -0.67 | 3.9997 |
| 10 | -0.30 | -0.15 | +1.24 | 4.0000 |
| 11 | -0.89 | -0.89 | -0.72 | 4.0001 |
| 12 | +0.63 | +0.65 | +2.56 | 4.0003 |
| 13 | +0.44 | +0.20 | +6.30 | 4.0007 |
| 14 | -0.10 | +0.21 | +7.32 | 4.0001 |
| 15 | +1.10 | +1.24 | +1.57 | 3.9995 |
| 16 | -0.58 | -0.47 | +2.50 | 4.0001 |

| Figure | Range (deg) | Mean (deg) | Sigma (deg) | Outside 3 deg |
|---|---|---|---|---|
| iq_error_deg | -1.04 to +1.10 | +0.05 | 0.64 | 0 |
| iq_error_tap_deg | -1.02 to +1.24 | +0.08 | 0.62 | 0 |
| iq_error_out_deg | -3.79 to +7.32 | +1.13 | 3.23 | 5 |

The tank row is met, with a sigma of 0.64 deg against the 0.8 deg of the budget. A run before the capacitor trim, with the former start of the bench, read -1.15 to +1.07 deg at the tanks (sigma 0.62 deg). The outputs carry the buffers' own error (+1.08 deg with no mismatch) and their mismatch, which this change does not touch. The buffer leaves changed between the two runs, and the earlier run read -2.98 to +5.60 deg at the outputs.

## Other figures of the changed core

All on the schematic:

| Bench | Corner | Figure |
|---|---|---|
| qvco, no mismatch | tt | 4.0001 GHz at code 32, tank 0.95 V and taps 0.86 V differential peak, iq_error_deg -0.02 |
| qvco_start | tt | loop gain 2.66 at band 37, start-up 11.5 ns, body forward bias 0.22 V, n-well 0.19 V, varactor oxide 2.20 V, core current 6.03 mA |
| qvco_start | ss | loop gain 2.14 at band 25 (2.09 before), start-up 16.4 ns, body forward bias 0.17 V, n-well 0.12 V, varactor oxide 2.03 V, core current 6.27 mA |
| qvco_start | ff | loop gain 3.39 at band 53, start-up 7.8 ns, body forward bias 0.21 V, n-well 0.21 V, varactor oxide 2.30 V, core current 5.75 mA |
| qvco_seq | tt | from a start with Q behind I +0.00 deg, from a start with Q ahead of I +0.26 deg, seq_ok 1 in both (the start with Q ahead read +8.3 deg before) |
| bank | tt, ss, ff | see "Bank bench: cost a corner", lock codes 31, 20 and 46 as before |
| model | tt | jitter 0.24 ps with 0.096 ps from the QVCO (an estimate from device noise), loop_bw 3.92 MHz, phase margin 58.2 deg |

The varactor oxide stress at start-up (2.20 V at tt, 2.03 V at ss and 2.30 V at ff, above 1.95 V) is not addressed by this change. The ff figure was 2.20 V on an earlier core, on the unit biased at vdd, and the runs between them were not made, so we can't say which change raised it. The highest unit at ff is now the one biased at 1.4 V. A scratch copy of qvco_start at ff shows why. When that unit first reaches 2.2 V (9.0 ns, as the core reaches its swing), vb2 stands at 2.00 V and the unit's gate at 2.51 V, against 1.55 V for vb2 late in the run. The tank's common-mode step at enable reaches vb1 and vb2 through the 0.5 pF coupling capacitors and their 10 kohm gate resistors, and the divider holds those nodes only weakly. A stiffer or decoupled divider is the likely fix, and it was not tried.
