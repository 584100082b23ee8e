# outbuf_drive at ss_cold: no swing toggles

`make crossings` at commit d127a27 (schematic, ss, 1.71 V, -40 C, res and cap high) stopped `outbuf_drive` with "no tap swing in the list toggles the outputs". The buffer now takes its bias from the bias block, has the w=4 l=0.5 bias diode and the 2 kohm degeneration, and still has the 20/7 um drivers. At ff_hot_low and both tt crossings it toggles from 0.05 to 0.08 V taps.

## What was seen

The toggle search failed at every step, on all four outputs:

| Tap swing | Duty | Rail to rail |
|---|---|---|
| 0.40 V | 0.20 to 0.24 | no |
| 0.32 V | 0.41 to 0.42 | yes |
| 0.25 V | 0.27 | yes |
| 0.20 V | 0.08 to 0.10 | no |
| 0.16 V and below | 0 | no |

At 0.65 V taps ii never reached 90 % of vdd, so out_rise_ps, out_fall_ps and out_duty were not measured. Its duty at vdd/2, from t_up, t_down and t_up_next in the log, was 0.32. The operating point was normal: ibias_obi at 0.402 V with 13.73 uA into each buffer (the bias block gives the same current to its other outputs in `bias_op` at ss_cold) and a CML output resistance of 303 ohm.

## Where the duty goes

We reran the generated deck by hand with the I buffer's CMOS path saved, once at -40 C and once at 125 C with everything else equal, which are the ss sign-off corner's conditions (ss was not rerun here). The duty is the fraction of time above vdd/2.

| Node | -40 C, 0.32 V taps (5 to 7 ns) | -40 C, 0.65 V taps (41 to 43 ns) | 125 C, 0.65 V taps (41 to 43 ns) |
|---|---|---|---|
| preamp outputs, each side | 1.17 to 1.70 V | 1.07 to 1.72 V | 0.85 to 1.71 V |
| preamp difference, duty | 0.50 | 0.50 | 0.50 |
| first inverter input e_p | 0.49 to 0.92 V | 0.40 to 0.94 V | 0.41 to 1.10 V |
| first inverter output f_p | 0.22 to 1.17 V, 0.43 | 0.12 to 1.27 V, 0.45 | 0.03 to 1.66 V, 0.49 |
| second inverter h_p | 0.03 to 1.62 V, 0.42 | 0.01 to 1.67 V, 0.38 | -0.02 to 1.80 V, 0.49 |
| driver input c_p | -0.03 to 1.75 V, 0.50 | -0.05 to 1.78 V, 0.56 | -0.03 to 1.78 V, 0.51 |
| output ii | -0.03 to 1.70 V, 0.43 | -0.04 to 1.36 V, 0.34 | 0.08 to 1.63 V, 0.52 |

The preamp's difference is centred at both temperatures. At -40 C the first self-biased inverter no longer reaches the rails and leaves the chain at a duty near 0.43, the next stages move it further, and the 20/7 um driver, with a short low phase at its input, can't lift ii to the top within the cycle.

## Likely cause

The preamp swing is 0.65 V a side at -40 C against 0.86 V at 125 C. Its tail is 40 copies of the buffer's bias, and at ss_cold the bias block gives 13.7 uA (31 % below 20 uA), so the coupled swing on e_p is about 0.54 V. With that swing and the slow edge it makes, the first inverter does not switch fully inside a half period.

To check this we reran the same deck at ss_cold with each buffer's bias input on an ideal 20 uA sink in place of the bias block (scratch, schematic):

| Tap swing | Duty, bias block (13.7 uA) | Duty, ideal 20 uA |
|---|---|---|
| 0.40 V (first step) | 0.20 to 0.24 | 0.34 to 0.37, not rail to rail on ii and qq |
| 0.32 V | 0.41 to 0.42 | 0.48 to 0.49 |
| 0.25 V | 0.27 | 0.47 to 0.48 |
| 0.20 V | 0.08 to 0.10 | 0.44 to 0.45 |
| 0.16 V | 0 | 0.25 to 0.28 |
| 0.65 V (ii, at vdd/2) | 0.32 | 0.41 |

With 20 uA the 0.32 and 0.25 V steps pass, so the bias current accounts for most of the loss at small swings. Two faults remain with it. The first step still fails, because it starts 2 ns after the swing ramp, before the self-biased nodes settle (as in `outbuf-drive-cold.md`). At 0.65 V taps ii still stops short of 90 % of vdd, which is the driver shortfall found there. The bench would still fail at ss_cold with a 20 uA bias.

## Proposed fix

No fix was tried here. The tables point to these changes:

- Hold the preamp swing over temperature, for example a larger preamp tail ratio or load so that 13.7 uA still gives about 0.8 V a side. This raises the buffers' power at ff_hot_low, where the bias is 32.5 uA and both buffers already draw 22.4 mW.
- Make the first inverter stage switch fully from a smaller input, for example a smaller first inverter ahead of the 16/8 um one, so that the chain's duty no longer depends on the preamp's swing.
- Give the drivers more pull-up at -40 C without moving the duty at 125 C. The wider drivers of `outbuf-drive-cold.md` lost toggle_swing at ss, so this needs duty correction or a stronger third inverter as well.
- Start the search's first step after the self-biased nodes settle, which is a change to the bench.

Any of them must be rerun at tt, ss and ff for toggle_swing and the buffers' power, and at the four crossings.

## With the drawn QVCO and bank

`make crossings` at commits 3c59b80 and bb27aca, with the QVCO core and bank extracted and the buffer of 753fb6f (long bias mirrors, buffered flop inputs), stopped `outbuf_drive` at ss_cold again with "no tap swing in the list toggles the outputs". The buffer's bias input sits at 0.413 V with 13.7 uA, as before. The search now reads lower duties than at d127a27:

| Tap swing | Duty | Rail to rail |
|---|---|---|
| 0.40 V | 0.02 to 0.04 | no |
| 0.32 V | 0.28 to 0.29 | yes |
| 0.25 V | 0.26 to 0.27 | yes |
| 0.20 V | 0 to 0.03 | no |
| 0.16 V and below | 0 | no |

At 0.65 V taps ii again never reaches 90 % of vdd, and its duty at vdd/2 is 0.25 (t_up, t_down and t_up_next in the log), against 0.32 at d127a27. `outbuf_iq`, which drives the same buffers from ideal 0.5 V taps on an ideal 20 uA bias, reads a duty of 0.411 on i at ss_cold against 0.505 to 0.521 at the other three crossings, so the shortfall is in the buffer's CMOS chain at -40 C and not in the taps or the bias alone. No fix was tried here, and the crossing stays open.

## Attempts

Each attempt was run on the outbuf_drive deck that `make crossings CROSSINGS=ss_cold CROSSING_BENCHES=outbuf_drive` generates at ss_cold, schematic buffer and bias block. The first was run by that target on commit 56c9810, the other two on copies of its deck with the buffer changed (scratch).

| Attempt | 0.40 V (first step) | 0.32 V | 0.25 V | 0.65 V taps | Source |
|---|---|---|---|---|---|
| buffer of commit 56c9810 (self-biased nfet 20/0.3 um, pfet 24/0.15 um, 160 fF, 18 kohm) | duty 0.33 to 0.37 | outputs stuck high | outputs stuck high | ii reaches 90 %, rise 109 ps, duty 0.540 | schematic, make crossings |
| the same with 1.0 kohm preamp loads | duty 0.37 to 0.38 | outputs stuck high | outputs stuck high | not read | schematic, scratch |
| the same with a 6.5/0.3 um nfet in the second inverter, whose trip point then tracks the self-biased one | duty 0.00 | duty 0.56 to 0.60 | duty 0.35 to 0.40 | not read | schematic, scratch |

The first attempt is the I/Q change of `outbuf-iq-timing-mismatch.md`, which was later taken out because it slows the loop bench. It lifts ii to the rail at 0.65 V taps, so the driver shortfall is gone at -40 C, but it makes the small steps worse. Its self-biased nfet is 0.3 um long while the second inverter's devices are 0.15 um, so the two trip points part at -40 C and a tap swing of 0.32 V no longer crosses the second inverter's. The third attempt restores the tracking and the small steps toggle again, but the first step fails outright and the same buffer at ss (125 C) reads a duty of 0.437 to 0.446 there, which loses toggle_swing. The second attempt was not run at ss.

The former buffer with an 18 kohm self bias read a duty of 0 from the first step on, and with 1.0 kohm preamp loads 0.20 to 0.24 at 0.40 V and 0.39 to 0.41 at 0.32 V (scratch, ss_cold).

The other three crossings toggled with that buffer of commit 56c9810 (`signoff sim bench/crossings.toml outbuf_drive`, schematic):

| Crossing | Smallest toggling swing | Duty at 0.65 V | Both buffers |
|---|---|---|---|
| ff_hot_low | 0.06 V | 0.524 | 24.2 mW |
| tt_slow_passives | 0.05 V | 0.492 | 20.5 mW |
| tt_fast_passives | 0.05 V | 0.517 | 24.5 mW |

## Where this leaves the crossing

The row is out of reach in the buffer alone. The bias block gives each buffer 13.7 uA at ss_cold (31 % below its design value), and every CMOS path we tried either loses the small steps there or the duty window at ss. The best reading of the first step is 0.37 to 0.38 (second attempt), against 0.45. The first step also reads the outputs 2 ns after the swing ramp, before the self-bias has settled at -40 C. What would close it is a bias current that holds near 20 uA at -40 C, or a bench whose first step reads the settled levels, together with a CMOS path whose stages share one device length.


## Since

The bias current and the drivers were mended later (`outbuf-ss-cold-outputs.md`), and the crossing's present figures stand in `signoff/pending`.
