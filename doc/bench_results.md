# Block bench results

These are block figures from the schematic that the README's results table does not carry, and the sweeps that run outside CI. Each line names the bench and the corner or crossing that made it. Figures of the sign-off rows themselves are in the README, from the whole sign-off run.

## Crossings of the ranges

`make crossings` runs each block's shortest bench from `bench/crossings.toml` at four crossings of the specification's ranges: ss at -40 C and 1.71 V (ss_cold), ff at 125 C and 1.71 V (ff_hot_low), and tt transistors at 1.8 V and 27 C with the slow passives (res and cap high, coil_q 10) and with the fast passives (res and cap low, coil_q 12). These runs were made once on the schematic, before the last changes to the sampler and with the QVCO's class-C gate bias as it was before its cold-start fix (noted below).

| Bench | ss_cold | ff_hot_low | tt, slow passives | tt, fast passives |
|---|---|---|---|---|
| `qvco_start`: band, start-up, loop gain | no start within 80 ns (missed, then mended, see below) | code 48, 15.4 ns, 2.20 | code 27, 37.0 ns, 2.50 | code 50, 29.2 ns, 2.79 |
| `qvco_start`: varactor oxide, body forward bias | | 1.88 V, 0.170 V | 1.92 V, 0.223 V | 1.91 V, 0.202 V |
| `outbuf_drive`: smallest toggling tap swing, slope spread, power | no swing toggles (missed) | 0.05 V, 7.4%, 20.3 mW | 0.06 V, 3.6%, 20.1 mW | 0.08 V, 6.0%, 21.6 mW |
| `divider_speed`: fmax, div4 duty | 5.14 GHz, 0.44 | 7.49 GHz, 0.45 | 6.96 GHz, 0.45 | 6.96 GHz, 0.45 |
| `refpath_edges`: pump pulse width, its error | 1.008 ns, +8.3 ps | 0.990 ns, -10.2 ps | 0.998 ns, -1.6 ps | 0.998 ns, -1.6 ps |
| `filter_preset`: R, C1, zero | 14.2 kohm, 24.6 pF, 0.45 MHz | 11.9 kohm, 19.3 pF, 0.69 MHz | 14.8 kohm, 24.6 pF, 0.44 MHz | 11.1 kohm, 19.3 pF, 0.74 MHz |
| `fll_deadzone`: dead zone, up and down current | 0.38 ns, 345 and 384 uA | 0.91 ns, 370 and 375 uA | 0.92 ns, 369 and 386 uA | 0.92 ns, 369 and 386 uA |
| `bias_op`: QVCO bias current, vbp, vmid | 13.7 uA, 0.480 V, 0.764 V | 32.6 uA, 0.481 V, 0.898 V | 16.6 uA, 0.505 V, 0.833 V | 26.5 uA, 0.506 V, 0.865 V |
| `vctrl_leak`: worst standby leakage into vctrl | 0.04 nA | 3.21 nA | 0.04 nA | 0.04 nA |

The divider, reference path and helper contain no kit resistors or capacitors that the passives corner moves, so their two tt columns are equal. `detector_gain` was not run at the crossings, because the sampler was still being changed.

Two blocks failed at ss_cold:

- The QVCO did not start within 80 ns (tap swing 15 nV at 80 ns). At enable the tank's common mode rises by about 0.65 V and the PMOS gate capacitors carry that step onto the class-C gates, which then sit near 0.85 V for tens of ns, and at -40 C the PMOS pair stays almost off. The gate resistors now return to a node that is held at vss while the core is off and switched to vbp when it runs (`doc/notes/qvco-start-cold.md`). After the fix `qvco_start` at ss_cold starts in 32.4 ns with a loop gain of 2.17, and at ss in 16.5 ns with 2.09 (row startup_gain_ss). The fix raised the varactor's peak oxide voltage at ss to 2.02 V during the start-up overshoot, which is open with finding 17.
- The output buffer does not toggle at ss_cold. Every stage up to the driver input swings rail to rail, but the 20/7 um drivers reach only 1.47 V with a duty of 0.38. Wider drivers (30/10 um) toggled at ss_cold from 0.32 V down to 0.20 V but raised the smallest toggling swing at ss to 0.32 V, over the 0.25 V row, so they were not kept (`doc/notes/outbuf-drive-cold.md`). This crossing stays open in `signoff/pending`.

The bias block's QVCO current spans 13.7 to 32.6 uA over the crossings, against 20 uA at tt, because the constant-gm reference sets its current by a res_high_po resistor and the device's mobility.

## Sequence at ss and ff

`make sequence_corners` runs `qvco_seq` at ss and ff, outside CI (the rows sequence_from_lag and sequence_from_lead are judged at tt). The table below was made on the core before its coupling resistors were widened for matching; it has not been run again since.

| Corner | seq_ok from a lagging start | seq_ok from a leading start | I/Q error after each |
|---|---|---|---|
| ss | 1 | 1 | -0.002 and +0.216 deg |
| ff | 1 | 1 | +0.009 and +0.187 deg |

## Block figures at the sign-off corners

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| QVCO start-up at the lowest band in use | 33 ns, loop gain 2.63 | 16.5 ns, loop gain 2.09 | 13 ns, loop gain 3.36 | `qvco_start`; ss after the cold-start fix, tt and ff before it |
| Varactor peak oxide voltage | 1.91 V | 2.02 V | 2.20 V | `qvco_start`, as above; 1.95 V is the rating (finding 17) |
| Bands, code 63 at 0.40 V to code 0 at 1.30 V | 3.570 to 4.598 GHz | 3.364 to 4.449 GHz | 3.787 to 4.756 GHz | `bank` |
| Lock code, its varactor range and Kvco | 31, 48.4 MHz, 56.4 MHz/V | 20, 52.0 MHz, 62.3 MHz/V | 46, 50.3 MHz, 51.1 MHz/V | `bank` |
| Output buffers: CML amplitude, output resistance | 0.298 V, 275 ohm | 0.274 V, 330 ohm | 0.314 V, 227 ohm | `outbuf_drive` |
| Output buffers' power | 20.8 mW | 17.8 mW | | `outbuf_drive` |
| Helper current, dead zone | 370 uA, 0.96 ns | 371 uA, 0.61 ns | 369 uA, 0.69 ns | `fll_deadzone` |
| Filter R, C1, C2, zero | 13.0 kohm, 21.9 pF, 0.16 pF, 0.56 MHz | 15.5 kohm, 24.6 pF, 0.18 pF, 0.42 MHz | 10.9 kohm, 19.3 pF, 0.14 pF, 0.76 MHz | `filter_preset` |
| Bias block start-up | 73 ns | 77 ns | 66 ns | `bias_op` |
