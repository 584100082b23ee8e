# Logic: helper held at its dead-zone edge by the 125 C leak

## Seen

With the parameters that the `model` bench measured at tt and 125 C (tests/cases/model/measured_tt_125.params), `build/boxqlock_model --params` exits 1. Four of the 40 cold starts never hold lock for 5 us within 40 us (status register 0x85, LOCKED but reached too late), and 20 of 40 lock on a neighbour of the nearest code, up to 21.3 MHz further from 4.000 GHz. The files measured at 27 C lock in every run.

A trace of shift -2/4, seed 1 through the Loop API (model, rtl/ctrl.sv at this commit) shows the search ending on code 27, the helper pulling div32 in by 14.2 us, and the QVCO then on 4.000 GHz to within 1 kHz at vctrl 0.798 V. up_seen is still set in every 32-cycle flag window. No window is clear, so the hand-over never comes, and after 64 windows (29.3 us) the backstop steps the code to 26. That step is where the neighbour codes come from.

## Cause

The sampling pump leaks -2.03 nA into vctrl at 125 C (-37 pA at 27 C) and is the only other current while the helper runs. The helper is a type-II loop, so it settles at the edge of its dead zone where its pulses replace the leaked charge, about 34 fs of 0.47 mA every reference cycle. The model sets a flag for any pump pulse past the dead zone, as the plan defines up_seen, so the flag is set every cycle. This happens whenever the helper approaches from the side that the leak pulls away from.

The ctrl cannot tell this state from a helper at a rail that is a few MHz short. Both give one-way flags and almost no slip of div_clk, and one count of slip (16 VCO cycles) takes 8 us to build at 2 MHz.

## Tried

A hand-over on frequency hold (one-way flags with the helper windows' summed slip within one count over eight windows, 2 us) made the 125 C file lock in all 40 cold starts (worst 17.55 us, one run on a neighbour 6.2 MHz further). The logic bench then failed 5 of 25 cases. The bands read one count high and one count low, the pull-in from +15 MHz and the rail cases were handed over with the QVCO 2 to 10.6 MHz off, and lock rose. The change was withdrawn, and the ctrl is unchanged.

## Flag threshold on transistors

The fll flags are dfrtp flops clocked by the gated pump drive (up_pump, dn_pump). A pulse just past the dead zone gives a runt on that drive, which turns the pump switch partly on but does not clock the flop. The model's rule was therefore checked on transistors. bench/model/fll.sp sweeps the timing error between ref_fll and div32 from 0.49 to 1.45 ns in 40 ps steps, one 4 ns cycle each, and reads and clears both flags every cycle. The sweep first ran on two more fll copies in the deck; it now runs on the deck's one helper after its charge sweep (doc/notes/params-helper-flag-cost.md). The threshold is taken halfway between the last clear cycle and the first flagged one.

| Corner | Dead zone, fitted | up_seen from | dn_seen from | Charge of the last clear cycle, up / down |
|---|---|---|---|---|
| tt, 27 C | 0.91 ns | 1.11 ns | 1.07 ns | 36 / 18 fC |
| tt, 125 C | 0.96 ns | 1.11 ns | 1.07 ns | 19 / 3.4 fC |
| ss, 125 C | 0.61 ns | 0.83 ns | 0.79 ns | 38 / 22 fC |
| ff, -40 C | 0.68 ns | 0.79 ns | 0.75 ns | 25 / 0.0002 fC |
| ff, 125 C | 0.75 ns | 0.91 ns | 0.87 ns | 26 / 7.9 fC |

These are the `model` bench's runs at tt, ss and ff (schematic, each corner also at 125 C). A sweep step is 40 ps, and a finer scratch sweep at ss (10 ps of error a cycle, 10 ps time steps) put both thresholds 15 ps lower, so a threshold is known to about 30 ps. A scratch run of the first version of the sweep on the last whole sign-off run's cells read 40 ps less at tt and 27 C and the same elsewhere. The table comes from the two-copy deck. The one-copy deck reads the tt thresholds one step (40 ps) lower, at 1.07 and 1.03 ns, and the same step at ss; runs of the copies alone at 10, 20 and 50 ps steps agree with it. It costs 44 to 70 s a corner against 70 to 120 s for the two copies.

The pump leaks out of vctrl at every corner (-37 pA at 27 C, -1.9 to -2.6 nA at 125 C), so the helper settles on its up side. Replacing 2.6 nA takes 21 aC a cycle, some nine hundred times less than the up cycle that still leaves up_seen clear. The helper therefore settles against the leak with its flags clear, and the hang was an artefact of the model. On the down side at ff and -40 C the flag comes with the first charge, which would matter only for a leak into vctrl.

## Fix

The parameter file carries the two thresholds (fll_flag_up_s, fll_flag_dn_s), which the model bench measures at every corner. The model sets a flag only when the later edge comes that long after the earlier one. The nominal sets keep the plan's rule (threshold equal to the dead zone), so the logic bench is unchanged, and the ctrl is unchanged.

## Result

| Run (model, schematic) | cold_start_us | relock_ns | Cold starts on a neighbour |
|---|---|---|---|
| `model` bench, tt | 15.50 | 300 | 9 of 40, at most 3.64 MHz further |
| `model` bench, tt at 125 C | 15.24 | 318 | 1 of 40, 4.32 MHz further |
| `model` bench, ss (125 C) | 15.02 | 298 | 8 of 40, at most 2.07 MHz further |
| `model` bench, ff | 17.39 | 322 | 14 of 40, at most 0.35 MHz further |
| `model` bench, ff at 125 C | 17.19 | 256 | 7 of 40, at most 0.18 MHz further |
| tests/cases/model, tt at 125 C | 17.04 | 1094 | 1 of 40, 6.2 MHz further |

Every one of the 40 cold starts locks in every run. The ss run is the latest, after the sampling pump's and the output buffer's last changes; tt and ff were run just before them. An ss run before them gave 15.24 us and 316 ns. A trace of the 40 ss runs with the last whole sign-off run's file showed no code step in ACQUIRE, and its neighbours are a search matter, not a helper one (see the note on the search resolution). The relock of the older tests/cases/model file (seed 5, detector gain 2.3 uA/rad at 125 C) is a separate miss, and it stays listed in the model's test.
