# outbuf_drive fails at ss and -40 C

outbuf_drive at the ss_cold crossing (ss, 1.71 V, -40 C, res and cap high, schematic) stopped with "no tap swing in the list toggles the outputs". At ss and 125 C the same buffer toggles from 0.13 V taps.

## What was seen

- With 0.65 V taps (the 70 ns run) ii never reached 90 % of vdd, so out_rise_ps and out_fall_ps could not be measured. Its duty at vdd/2 was 0.38.
- In the toggle search the 0.40 V step (2 to 4 ns) failed on every output (duty 0.33 to 0.36, not rail to rail), and the run stops at the first failing step. The 0.32 and 0.25 V steps passed, and 0.20 V failed on duty (0.42).

## Cause

A scratch transient of the bench at ss_cold (0.65 V taps, 20 to 25 ns) showed every stage up to the driver input (c_p) swinging rail to rail with a centred average. Only the drivers fall short. ii peaked at 1.47 V with an average of 0.66 V, so the 20 um pfet does not finish the rising edge into the 100 fF, the divider and the flop within half a period at -40 C. At 125 C the same drivers reach 1.62 V with an average of 0.86 V.

The pfet-to-nfet strength ratio of the driver moves with temperature at ss, so no ratio alone fits both ends:

| Driver pfet/nfet | ii at -40 C (min, max, average) | ii at 125 C (min, max, average) |
|---|---|---|
| 20/7 um (current) | -0.04, 1.47, 0.66 V | 0.07, 1.62, 0.86 V |
| 20/6 um | -0.02, 1.49, 0.71 V | not run |
| 24/7 um | -0.03, 1.60, 0.77 V | not run |
| 28/7 um | -0.02, 1.68, 0.85 V | 0.17, 1.74, 1.04 V |
| 28/8 um | -0.04, 1.67, 0.81 V | 0.08, 1.72, 0.96 V |
| 30/9 um | -0.05, 1.69, 0.81 V | 0.05, 1.73, 0.94 V |
| 30/10 um | -0.05, 1.69, 0.79 V | 0.01, 1.72, 0.91 V |

These are scratch runs of the outbuf_drive deck (schematic, 1.71 V, ss, res and cap high, 0.65 V taps).

## Attempt with 30/10 um drivers

With 30/10 um drivers (w=10 nf=2, 5 um fingers, no model warnings at -40 C) the full bench gave:

| Run | Duty at 0.65 V | Slope spread | Smallest toggling swing | Both buffers |
|---|---|---|---|---|
| ss_cold | 0.467 | not read | none (0.40 V step failed at duty 0.42, then 0.32 to 0.20 V passed) | not read |
| ss | 0.527 | 13.1 % | 0.32 V (0.25 V step at duty 0.558) | 19.1 mW |

This loses the toggle_swing row at ss (0.13 V before), so the drivers stay at 20/7 um.

## Open

Two things remain:
- The first search step at -40 C starts 2 ns after the swing ramp, before the self-biased inverters and the preamp inputs have settled. Their xhigh_po bias resistors are larger at -40 C with res high. A longer first step would read the steady state there.
- The duty at small swings drifts upwards at 125 C with a stronger pfet. A driver that is rail to rail at both ends and centred needs more drive in the third inverter as well, or duty correction on the self-biased stage, and the power at tt must then be rerun. tt and ff were not rerun.
