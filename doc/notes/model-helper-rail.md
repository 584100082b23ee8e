# Helper pull-in read as a rail

## Seen

With the nominal parameters (`build/boxqlock_model --nominal tt`, model, rtl/ctrl.sv as committed) none of the 40 cold starts locked. Every run ended in FAIL with the status register at 0x59 (FailRail). The search picked code 26 to 28 correctly. In ACQUIRE the helper then set a flag in four consecutive 32-cycle windows, the code was stepped twice and the rail failure followed. No relock could be measured because no run reached LOCKED.

## Cause

When the helper is enabled, div32 sits at a random phase against ref_fll, up to one reference period (32 VCO cycles) away. The helper must pull in that phase as well as the frequency error left by the search. At 0.25 mA into 13 kohm each pulse drives vctrl to the rail, so the pull-in is slew-limited by the varactor's range (about 20 MHz above and below 4.000 GHz). In the model the helper, run alone with its flags cleared every 32 cycles, set flags for 2.8 to 10 us after it was enabled. The ctrl reads four flagged windows (about 1 us) as a rail. The estimate of about 40 cycles for a settling helper does not hold for a full-period phase error.

## Fix

Not in the model. The ctrl and helper owners have to choose one of these:

- Start div32 aligned to a reference edge when the helper is enabled, so the phase error is small.
- Lengthen the rail test. A variant of ctrl built with RailWindows = 7 (the most its 3-bit counter allows), not committed, locked in all 40 cold starts at tt and ff with 20.3 us and 19.0 us worst, and relocked in 276 ns (tt). At ss seven of eight seeds still failed at a shift of half a step.
- Lower the helper current so that its pulses stay inside the pumps' range, with its margin checked by `fll_margin_deg`.

The rows cold_start and relock stay open until one of these is in.
