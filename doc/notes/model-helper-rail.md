# Helper pull-in read as a rail

## Seen

With the nominal parameters (`build/boxqlock_model --nominal tt`, model, rtl/ctrl.sv with the four-window rail rule) none of the 40 cold starts locked. Every run ended in FAIL with the status register at 0x59 (FailRail). The search picked code 26 to 28 correctly. In ACQUIRE the helper then set a flag in four consecutive 32-cycle windows, the code was stepped twice and the rail failure followed. No relock could be measured because no run reached LOCKED.

## Cause

When the helper is enabled, div32 sits at some phase against ref_fll, up to one reference period (32 VCO cycles) away. The helper must pull in that phase as well as the frequency error left by the search. At 0.25 mA into 13 kohm each pulse drives vctrl to the rail, so the pull-in is slew-limited by the varactor's range (about 20 MHz above and below 4.000 GHz). In the model the helper, run alone with its flags cleared every 32 cycles, set flags for 2.8 to 10 us after it was enabled. A count of flagged windows reads this as a rail.

## Fix

The ctrl's rail rule now also needs div_clk to slip the way the flags point (see the logic note on the helper's rail). With it, the model prints cold_start_us and relock_ns at tt, ss and ff with the nominal sets.
