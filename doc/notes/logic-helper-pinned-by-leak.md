# Logic: helper held at its dead-zone edge by the 125 C leak

## Seen

With the parameters that the `model` bench measured at tt and 125 C (tests/cases/model/measured_tt_125.params), `build/boxqlock_model --params` exits 1. Four of the 40 cold starts never hold lock for 5 us within 40 us (status register 0x85, LOCKED but reached too late), and 20 of 40 lock on a neighbour of the nearest code, up to 21.3 MHz further from 4.000 GHz. The files measured at 27 C lock in every run.

A trace of shift -2/4, seed 1 through the Loop API (model, rtl/ctrl.sv at this commit) shows the search ending on code 27, the helper pulling div32 in by 14.2 us, and the QVCO then on 4.000 GHz to within 1 kHz at vctrl 0.798 V. up_seen is still set in every 32-cycle flag window. No window is clear, so the hand-over never comes, and after 64 windows (29.3 us) the backstop steps the code to 26. That step is where the neighbour codes come from.

## Cause

The sampling pump leaks -2.03 nA into vctrl at 125 C (-37 pA at 27 C) and is the only other current while the helper runs. The helper is a type-II loop, so it settles at the edge of its dead zone where its pulses replace the leaked charge, about 34 fs of 0.47 mA every reference cycle. The model sets a flag for any pump pulse past the dead zone, as the plan defines up_seen, so the flag is set every cycle. This happens whenever the helper approaches from the side that the leak pulls away from.

The ctrl cannot tell this state from a helper at a rail that is a few MHz short. Both give one-way flags and almost no slip of div_clk, and one count of slip (16 VCO cycles) takes 8 us to build at 2 MHz.

## Tried

A hand-over on frequency hold (one-way flags with the helper windows' summed slip within one count over eight windows, 2 us) made the 125 C file lock in all 40 cold starts (worst 17.55 us, one run on a neighbour 6.2 MHz further). The logic bench then failed 5 of 25 cases. The bands read one count high and one count low, the pull-in from +15 MHz and the rail cases were handed over with the QVCO 2 to 10.6 MHz off, and lock rose. The change was withdrawn, and the ctrl is unchanged.

## Open

- The fll flags are flops clocked by the gated pump drive, which a pulse of a few femtoseconds cannot clock. The model has no measured minimum pulse for the flag, so it keeps the plan's rule. A measured flag threshold (fll_deadzone with short pulses past the blanking) would settle whether the hang is real.
- If it is real, the ctrl needs a finer frequency check than the div32 counter, or the helper must stop at a flag rate instead of a clear window.

The 125 C relock (1090 ns, seed 5) is a separate miss. The detector gain is 2.3 uA/rad at 125 C against 9.9 uA/rad at 27 C, which gives a 1.5 MHz loop, and a restart near the detector's rising zero lingers about 300 ns before it slips to the lock point.
