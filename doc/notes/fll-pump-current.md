# fll: helper current for its own loop margin

At 20 uA the helper's own loop (pump, first filter, N = 32) crossed near 0.2 MHz, below the 0.5 MHz zero, with about 20 deg of margin (design review, review of the first loop). Its crossover is I R Kvco / (2 pi N), so the current was raised to put it near twice the 0.57 MHz zero. The bias block's 20 uA is mirrored up 20 times.

The first mirror used 0.5 um diodes of 4 um (pfet) and 1.5 um (nfet) against sources in fingers of 10 um and 7.5 um. `fll_deadzone` at tt gave 345 uA up and 454 uA down at vctrl 0.85 V, 27% apart. The narrow diodes and wide fingers sit at different thresholds. The sources are now 20 fingers of the diode's own width, and the same run gives:

| Corner | Up at 0.40 / 0.85 / 1.30 V | Down at 0.40 / 0.85 / 1.30 V | Dead zone (up, down) | Power |
|---|---|---|---|---|
| tt | 374 / 370 / 349 uA | 357 / 381 / 387 uA | 0.96, 0.88 ns | 1.49 mW |
| ss | 376 / 371 / 304 uA | 347 / 384 / 393 uA | 0.61, 0.56 ns | 1.44 mW |
| ff | 372 / 369 / 358 uA | 350 / 371 / 377 uA | 0.69, 0.63 ns | 1.56 mW |

These are schematic runs of `fll_deadzone`, with a 20 uA ideal bias sink. The up current drops 18% at 1.30 V at ss, where the source runs out of headroom. At ss and -40 C (outside CI) the dead zone is 0.44 ns up and 0.32 ns down, still wider than half a VCO period.

With 0.37 mA the helper's loop crosses near 1.2 MHz at tt (hand arithmetic with 50 MHz/V), with about 61 deg. At ff with the tt Kvco it keeps about 50 deg. With Kvco 25% below tt at ff it falls to about 43 deg, under the 45 deg asked of the helper (boxqlock architecture, Blocks). Both sources run while the helper is enabled, so it draws 0.74 mA during ACQUIRE against 0.6 mA in the power budget (boxqlock architecture, Budgets). It is off in lock, where the power row is judged.
