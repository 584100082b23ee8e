# Block bench results

These are block figures from the schematic that the README's results table does not carry, and the sweeps that run outside CI. Each line names the bench and the corner or crossing that made it. Figures of the sign-off rows themselves are in the README, from the whole sign-off run.

## Bench times in the CI run

The last CI run, of 82c8dd6, took 2171 s of wall time and 222.5 CPU minutes, with the loop bench at ff 949 s and the new reset_start bench 556 s at ss and -40 C (from its run folder's file times). The table below is from the run of 2f65a79.

The CI run of 2f65a79 (`.ci/run` on a clean clone with an empty HOME, 8 cores) took 2126 s of wall time and 213.6 CPU minutes, over the budget of 30 minutes and 180 CPU minutes. `make check` ran the drawn blocks' configurations first (qvco_core 57 s, bank 22 s) and then the top level with 6 benches at once and two decks a bench in the loop and model benches, in 2006 s, of which the rows took 1606 s and the planted faults 399 s. The table gives each bench's wall time in seconds at each point that a row needs, read from the first and last file times of its run folder, against the bench's limit (25 minutes for `loop`, 20 for `flow`, 10 for `model`, 12 for `bank`, 3 for `logic` and signoff's 30 minutes for every deck). Two benches took more than half of their limit: the loop bench at ff (920 s of 750) and the flow (651 s of 600).

| Bench | Wall time (s) | Limit (min) |
|---|---|---|
| loop | tt 712, ss 697, ff 920 | 25 |
| flow | 651 | 20 |
| model | tt 156, ss 160, ff 192; at 125 C tt 140, ss 153, ff 140 | 10 |
| bank | tt 267, ss 272, ff 272 | 12 |
| qvco | 16 samples at tt, 41 to 70 each | 30 |
| qvco_start | ss 167; at 125 C tt 181, ss 172, ff 151 | 30 |
| qvco_seq | tt 129 | 30 |
| spur | tt 226, ss 229, ff 261 | 30 |
| output_edges | ss at -40 C and 1.71 V 698 | 30 |
| outbuf_slope | tt 121, ss 112, ff 124 | 30 |
| outbuf_drive | tt 75, ss 63, ff 70 | 30 |
| oxide | tt 121, ss 117, ff 115 | 30 |
| detector_gain | tt 79, ss 90, ff 87 | 30 |
| vctrl_leak | at 125 C tt 8, ss 85, ff 6 | 30 |
| vctrl_window | tt 7, ss 8, ff 9; ss at -40 C 8; ff at 125 C and 1.71 V 7 | 30 |
| logic | 3 | 3 |

The loop bench's own log gives 19.3, 18.7 and 25.2 CPU minutes at tt, ss and ff. The CI run of f713611 on the same kind of machine took 1245 s and 126.6 CPU minutes, with the loop bench at 437, 416 and 572 s, the bank bench at 165 to 171 s and the flow at 455 s. The bank bench and the flow contain no block that changed since, and took 1.6 and 1.4 times as long here, so most of the rise is the machine's. The rest comes from `output_edges` (698 s, one deck) and from `detector_gain`, whose five pump copies each take a bias block of their own (20 s a corner before). The budget remains to be recovered.

## Crossings of the ranges

`make crossings` runs each block's shortest bench from `bench/crossings.toml` at four crossings of the specification's ranges: ss at -40 C and 1.71 V (ss_cold), ff at 125 C and 1.71 V (ff_hot_low), and tt transistors at 1.8 V and 27 C with the slow passives (res and cap high, coil_q 10) and with the fast passives (res and cap low, coil_q 12). The QVCO core and the bank are simulated from their merged extraction, as in the sign-off configuration, and every other block from its schematic.

Every figure below is from one `make crossings` run at commit bfa8b9b, which carries the bias block's buffer line and the output buffer of `doc/notes/outbuf-ss-cold-outputs.md` (run folder `/work/runs/cross_sweeps`). The buffer line's OTA got a resistor tail and a longer pair after that run (`doc/notes/bias-buffer-line-convergence.md`); `bias_op` at ss_cold and ff_hot_low on a4e5062 reads the same buffer and QVCO currents (18.40 and 22.39 uA for the buffers, 13.53 and 31.96 uA for the QVCO), and the other benches were not run again.

| Bench | ss_cold | ff_hot_low | tt, slow passives | tt, fast passives |
|---|---|---|---|---|
| `qvco_start`: band, start-up, loop gain | code 14, 28.4 ns, 2.17 | code 24, 15.2 ns, 3.16 | code 13, 15.6 ns, 2.45 | code 26, 14.9 ns, 3.58 |
| `qvco_start`: tap amplitude, core current | 0.60 V, 4.06 mA | 1.01 V, 9.64 mA | 0.77 V, 5.27 mA | 1.09 V, 8.11 mA |
| `qvco_start`: varactor oxide, body and n-well forward bias | 1.54 V, 0.222 V, 0.234 V | 1.72 V, 0.215 V, 0.151 V | 1.67 V, 0.196 V, 0.186 V | 1.85 V, 0.224 V, 0.193 V |
| `oxide`: peak gate oxide voltage | 1.717 V | 1.812 V | 1.811 V | 1.906 V |
| `outbuf_drive`: smallest toggling tap swing | none, first step fails | 0.06 V | 0.05 V | 0.05 V |
| `outbuf_drive`: duty, rise and fall at 0.65 V taps | 0.461, 73 and 63 ps | 0.507, 63 and 65 ps | 0.514, 62 and 57 ps | 0.527, 62 and 57 ps |
| `outbuf_drive`: both buffers' power | 17.8 mW | 22.1 mW | 20.4 mW | 23.5 mW |
| `outbuf_drive`: CML output resistance, bias input, bias current | 302 ohm, 0.384 V, 18.4 uA | 248 ohm, 0.580 V, 22.4 uA | 311 ohm, 0.576 V, 17.1 uA | 237 ohm, 0.530 V, 24.3 uA |
| `outbuf_iq`: I/Q error at i and q, i duty, delay | +0.000 deg, 0.486, 221 ps | +0.006 deg, 0.501, 163 ps | +0.027 deg, 0.525, 171 ps | -0.018 deg, 0.517, 170 ps |
| `divider_speed`: fmax, div4 duty | 5.14 GHz, 0.44 | 7.49 GHz, 0.45 | 6.96 GHz, 0.45 | 6.96 GHz, 0.45 |
| `refpath_edges`: pump pulse width, its error | 1.008 ns, +8.3 ps | 0.990 ns, -10.2 ps | 0.998 ns, -1.6 ps | 0.998 ns, -1.6 ps |
| `detector_gain`: charge per radian against design, error | 57.6 against 56.2 fC, +2.6 % | 63.0 against 67.3 fC, -6.2 % | 54.1 against 54.0 fC, +0.1 % | 69.5 against 72.1 fC, -3.6 % |
| `detector_gain`: lock phase | -16.9 deg | -24.9 deg | -16.4 deg | -17.7 deg |
| `filter_preset`: R, C1, zero | 14.2 kohm, 24.6 pF, 0.45 MHz | 11.9 kohm, 19.3 pF, 0.69 MHz | 14.8 kohm, 24.6 pF, 0.44 MHz | 11.1 kohm, 19.3 pF, 0.74 MHz |
| `fll_deadzone`: dead zone, up and down current | 0.38 ns, 345 and 384 uA | 0.91 ns, 370 and 375 uA | 0.92 ns, 369 and 386 uA | 0.92 ns, 369 and 386 uA |
| `bias_op`: QVCO bias current, vbp, vmid, start-up | 13.5 uA, 0.480 V, 0.843 V, 234 ns | 32.0 uA, 0.481 V, 0.857 V, 90 ns | 16.5 uA, 0.505 V, 0.826 V, 75 ns | 26.2 uA, 0.506 V, 0.872 V, 78 ns |
| `bias_op`: supply current in standby | 0.062 nA | 803 nA | 0.96 nA | 0.96 nA |
| `vctrl_window`: upper and lower trip error | -5.4 and -1.8 mV | +6.4 and +6.0 mV | -18.2 and -11.8 mV | +18.4 and +15.2 mV |
| `vctrl_window`: supply current when on | 9.2 uA | 27.2 uA | 11.5 uA | 16.0 uA |
| `vctrl_leak`: worst standby leakage into vctrl | 0.05 nA | 3.57 nA | 0.05 nA | 0.05 nA |

The divider, reference path and helper contain no kit resistor or capacitor that the passives corner moves, so their two tt columns are equal.

Against the sign-off rows, the crossings give the following:

- window_high_error and window_low_error (within 20 mV) hold at all four, within -18.2 to +18.4 mV. The rows window_high_error_ss_cold, window_low_error_ss_cold, window_high_error_ff_hot_low and window_low_error_ff_hot_low hold those two crossings in the sign-off run.
- standby_leak (at most 5 nA, judged at 125 C) holds at all four, the highest 3.57 nA at ff_hot_low.
- toggle_swing (at most 0.25 V) holds at ff_hot_low and both tt crossings. At ss_cold the bench stops at its first step: 0.40 V taps, read 2 ns after the swing ramp, give a duty of 0.444 to 0.455 against 0.45, while the later steps from 0.32 to 0.20 V toggle rail to rail at a duty of 0.49 to 0.54. The row output_edges_ss_cold runs the buffers on the QVCO's own taps at that crossing.
- detector_charge (within 15 %) holds at all four, within -6.2 to +2.6 %. Each pump copy in `detector_gain` now takes the pump current of a bias block of its own, so these figures differ from earlier runs that fed some copies from the buffers' bias outputs.
- oxide_peak_v (at most 1.95 V) holds at all four, the highest 1.906 V at the fast passives.
- The QVCO's loop gain is at least 2 at all four (2.17 at ss_cold is the lowest), although the row startup_gain_ss is judged at ss alone. The bodies' forward bias reaches 0.234 V at ss_cold, under the 0.35 V of body_forward_bias.
- slope_regulation comes from `outbuf_slope`, which is not among the crossing benches, so it was not read here.

The bias block's QVCO current spans 13.5 to 32.0 uA over the crossings, against 20 uA at tt, while its buffer line gives 17.1 to 24.3 uA. Its start-up at ss_cold reads 234 ns, and its standby supply current reaches 803 nA at ff_hot_low.

## Sequence at ss and ff

`make sequence_corners` runs `qvco_seq` at ss and ff, outside CI (the rows sequence_from_lag and sequence_from_lead are judged at tt). The figures below are from one run at commit 3c59b80 with the QVCO core and bank extracted (run folder `/work/runs/wt_cross/sequence_3c59b80`). The bench contains no block that changed between 3c59b80 and bb27aca. The output buffer has changed since (commit 07fb16d), and the sequence has not been run at ss and ff on the present buffer.

| Corner | seq_ok from a lagging start | seq_ok from a leading start | I/Q error at the tanks after each |
|---|---|---|---|
| ss | 1 | 1 | -0.895 and -1.160 deg |
| ff | 1 | 1 | -0.092 and +0.208 deg |

## Start after reset

`make reset_start_corners` runs `reset_start` at tt, ss and ff at their own temperatures and at the four crossings of `bench/crossings.toml`, outside CI (the row reset_start_ss_cold is judged in CI at ss and -40 C). The figures below are from one run of the same commands on the sources of commit a99a483, with the QVCO core and bank extracted (run folders under `/work/runs/rs/ext3`). The figure is the time from vco_en, raised 16 ns after bias_en, to the first rise of i from which it toggles rail to rail every tank cycle. The first search window opens 384 ns after vco_en.

| Corner | i runs after vco_en | Tank at code 32 |
|---|---|---|
| tt, 27 C | 207.6 ns | 3.745 GHz |
| ss, 125 C | 226.2 ns | 3.564 GHz |
| ff, -40 C | 174.3 ns | 3.889 GHz |
| ss, -40 C, 1.71 V | 330.2 ns | 3.606 GHz |
| ff, 125 C, 1.71 V | 128.8 ns | 3.806 GHz |
| tt, slow passives | 268.4 ns | 3.613 GHz |
| tt, fast passives | 155.1 ns | 3.853 GHz |

## Block figures at the sign-off corners

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| QVCO start-up at the lowest band in use | 33 ns, loop gain 2.63 | 16.5 ns, loop gain 2.09 | 13 ns, loop gain 3.36 | `qvco_start`; ss after the cold-start fix, tt and ff before it |
| Varactor peak oxide voltage | 1.91 V | 2.02 V | 2.20 V | `qvco_start`, as above; 1.95 V is the rating (finding 17) |
| Bands, code 63 at 0.40 V to code 0 at 1.30 V | 3.570 to 4.598 GHz | 3.364 to 4.449 GHz | 3.787 to 4.756 GHz | `bank` |
| Lock code, its varactor range and Kvco | 31, 48.4 MHz, 56.4 MHz/V | 20, 52.0 MHz, 62.3 MHz/V | 46, 50.3 MHz, 51.1 MHz/V | `bank` |
| Output buffers' CML output resistance | 274 ohm | 330 ohm | 226 ohm | `outbuf_drive`, CI run of 2f65a79 |
| Output buffers' power | 21.7 mW | 18.5 mW | 25.5 mW | `outbuf_drive`, CI run of 2f65a79 |
| Helper current, dead zone | 370 uA, 0.96 ns | 371 uA, 0.61 ns | 369 uA, 0.69 ns | `fll_deadzone` |
| Filter R, C1, C2, zero | 13.0 kohm, 21.9 pF, 0.16 pF, 0.56 MHz | 15.5 kohm, 24.6 pF, 0.18 pF, 0.42 MHz | 10.9 kohm, 19.3 pF, 0.14 pF, 0.76 MHz | `filter_preset` |
| Bias block start-up | 75 ns | 119 ns | 54 ns | `bias_op` on a4e5062, `signoff sim` at each corner |
