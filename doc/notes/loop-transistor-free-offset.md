# Transistor run started off N fref

The ten-cycle transistor run started at the fit's lock voltage, where its QVCO ran 4.6 MHz (tt) and 5.8 MHz (ss) above 32 x 125 MHz with the reference held low. That is a drift of 9.2 and 11.6 ps a reference cycle, so most of the change of the error over the ten cycles was drift, and `transistor_correction_ok` passed at tt with the loop giving about 5 ps of its own.

## Cause

The fit and the transistor run read the same QVCO from different starts. The fit starts its tanks and taps at rough levels (0.6 and 0.36 V) and reads the period between 8 and 11.7 ns, while the tank's common mode is still falling onto its running level and the AC-coupled varactor gates follow it back through their bias resistors over some 150 ns (`qvco-varactor-oxide.md`). The transistor run starts from the fit's means, so its gates and taps begin near their DC levels.

We ran copies of the CI run's transistor decks of 7d4347a (extracted core and bank, signoff's header and `.spiceinit`) with the reference held low for 80 ns, and read the taps' frequency in 4 ns windows (`/work/runs/wt_transistor/free/tt` and `ss`, scratch):

| Corner | vctrl start | 2 to 6 ns | 10 to 14 ns | 46 to 50 ns | 78 to 82 ns |
|---|---|---|---|---|---|
| tt | 0.813 V | +4.62 MHz | +4.92 MHz | +5.39 MHz | +5.53 MHz |
| ss | 0.750 V | +5.67 MHz | +5.40 MHz | +5.88 MHz | +5.94 MHz |

The offset is the deck's own. The QVCO's start kicks vctrl 50 mV up within 0.2 ns at tt (the varactors' charge at full swing), and vctrl returns onto C1's node with R C2 (about 7 ns). The varactor taps vb1 and vvb drop by 7 and 4 mV at the same kick and recover over the whole run.

## Fix

The bench now runs the transistor deck once up to ton with the reference held low, at the fit's lock voltage, reads the taps' frequency over twenty periods before ton, and starts the ten-cycle run at the lock voltage moved by that offset over the fit's Kvco. The run reads its free-running frequency the same way before its first reference edge, and the bench prints the offset as `transistor_free_offset_mhz`. The short run costs one operating point and ton of the whole top level, in series with the ten-cycle run.

We kept the fit as it is. Reading it after the taps settle would take some 150 ns a point, and faster taps would change the drawn core and every QVCO bench.

## The loop's own share

`loopmeas --share` judges the correction against the drift that the run measured before its first edge. The error at the last reference edge is compared with the first error carried on by ten cycles of that drift (N/f less 8 ns a cycle), and what is left is the loop's own correction. The model's step response (`boxqlock_model --step`) from the same first error over ten cycles, on the bench's own parameter file, gives the correction that the loop should make. `transistor_loop_share` is the ratio, positive when the loop opposes the error, and must be at least 0.5.

## ton of 5 ns was too early

With ton at 5 ns the first bench runs met every row (`/work/runs/wt_transistor/loop_tt`, `loop_ss`, `loop_ff`, extracted core and bank):

| Corner | Offset before the first edge | Error first, last (ps) | Loop's own (ps) | Model (ps) | Share |
|---|---|---|---|---|---|
| tt | -0.19 MHz | +45.3, -3.3 | -52.4 | -49.8 | 1.05 |
| ss | -0.14 MHz | +39.7, +3.0 | -39.5 | -44.3 | 0.89 |
| ff | +0.23 MHz | +47.1, -11.8 | -54.5 | -52.4 | 1.04 |

To check the drift that the share assumes, we ran each corner's transistor deck again with the pump never enabled (`/work/runs/wt_transistor/dead`, scratch). The taps were read in 8 ns windows:

| Corner | Taps, 2 to 5 ns | 13 to 21 ns | 77 to 85 ns | Error first, last with the pump dead (ps) | Drift alone from the pre-edge reading (ps) |
|---|---|---|---|---|---|
| tt | -0.24 MHz | +0.27 MHz | +0.64 MHz | +45.3, +37.3 | +50.1 |
| ss | -0.15 MHz | -0.29 MHz | +0.21 MHz | +39.9, +40.0 | +42.5 |
| ff | +0.50 MHz | +1.85 MHz | +2.55 MHz | +47.5, +4.1 | +37.4 |

At ff the QVCO sped up by 2 MHz after the first edge, with the buffer's delay steady to 0.5 ps from 5 ns on, so the pre-edge reading left out some 33 ps of drift over the ten cycles, and the share of 1.04 at ff was not the loop's alone. Most of the rise comes within 20 ns (+1.85 MHz between 13 and 21 ns), and about 0.7 MHz follows over the next 60 ns.

ton is now 20 ns, with the free-running frequency read over the 5.5 ns before it. The first 20 ns carry vctrl's start kick and the fast part of the rise.

## What the pre-edge drift leaves out

The same check on the decks of the bench runs below, with the pump never enabled (`/work/runs/wt_transistor/dead20`, scratch):

| Corner | Taps, 21 to 29 ns | 93 to 101 ns | Error first, last with the pump dead (ps) | Drift alone from the pre-edge reading (ps) | Left out (ps) |
|---|---|---|---|---|---|
| tt | -0.12 MHz | +0.15 MHz | +46.1, +45.7 | +51.0 | -5.3 |
| ss | +0.08 MHz | +0.45 MHz | +41.9, +37.1 | +44.1 | -7.0 |
| ff | +0.40 MHz | +1.07 MHz | +47.8, +33.4 | +44.6 | -11.2 |

The QVCO still speeds up by 0.3 to 0.7 MHz over the ten cycles, with vctrl settled and the buffer's delay steady. We did not isolate the cause. The varactor taps vb1 and vvb recover by 2 to 6 mV over the same time, but a higher gate or well level adds varactor capacitance and would slow the QVCO. Without the loop this rise moves the error by 5 to 11 ps that the share counts as the loop's, so with the error starting late the share reads high. Taken whole off the loop's correction, it leaves shares of 0.91, 0.82 and 0.79 at tt, ss and ff for the runs below. Inside the loop the integral path takes out part of the rise, so the truth lies between those figures and the bench's.

## Results with ton at 20 ns

Loop bench with `BENCH_JOBS=3`, one corner at a time, extracted core and bank, the other blocks schematic, the machine shared with other work (load about 5 on 8 cores).

| Corner | Run folder | Offset before the first edge | Error first, last (ps) | Drift (ps a cycle) | Loop's own (ps) | Model (ps) | Share | Power | Wall, CPU (min) |
|---|---|---|---|---|---|---|---|---|---|
| tt | `loop20_tt` | -0.181 MHz | +46.1, -2.0 | +0.35 | -51.6 | -50.7 | 1.02 | 34.17 mW | 6.7, 12.4 |
| ss | `loop20_ss` | -0.076 MHz | +42.1, -1.8 | +0.15 | -45.4 | -46.9 | 0.97 | 31.30 mW | 6.1, 10.9 |
| ff | `loop20_ff` | +0.014 MHz | +48.2, -5.5 | -0.04 | -53.3 | -53.6 | 0.995 | 38.09 mW | 9.2, 15.7 |

The run folders are under `/work/runs/wt_transistor/`. Every corner counted 32 edges in each of its ten cycles, and `transistor_correction_ok` is 1. The power row holds at tt only.
