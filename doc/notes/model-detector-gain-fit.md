# Model: K_d read from the chord of a 40 deg grid

## Seen

The `model` bench measures the detector's charge at nine phases 40 deg apart, and the model took K_d as the slope of the straight line between the two points either side of the lock phase. Against `detector_gain`, which reads the slope from a 20 deg grid about lock, that chord was high by 19 % at ff (12.07 against 10.14 uA/rad), by 10.5 % at ss (6.52 against 5.90) and low by 2.8 % at tt (7.40 against 7.61), all on the schematic at the corner's own temperature. At ff and 125 C it read 9.83 uA/rad, where `detector_gain` reads 8.73.

## Cause

The charge against phase is close to a sine with some second harmonic, so the chord of a 40 deg segment depends on where lock falls inside it. Local fits over three to five neighbouring points did not do better: a quadratic through the three nearest points read +0.3 % to +8.6 %, a line through them -6 % to +13 %.

## Fix

The model fits a mean and two harmonics to all nine points by least squares and takes K_d as the fit's slope at its falling zero. Over the same tables the fit reads 7.80, 6.06 and 10.15 uA/rad at tt, ss and ff (+2.5 %, +2.8 % and +0.1 % against `detector_gain`) and 9.21 uA/rad at ff and 125 C (+5.5 %). The fit refuses a table with fewer than five points or a gap wider than 90 deg, and a fitted zero more than 30 deg from the table's own. The time-domain loop still interpolates the table linearly, so only the loop gain, the margins and the noise transfer change.

Loop figures from the model with the `model` bench's parameter files of the same runs (schematic), before and after:

| Corner | K_d before | K_d after | loop_bw_mhz before | loop_bw_mhz after | phase_margin_deg before | phase_margin_deg after |
|---|---|---|---|---|---|---|
| tt | 7.40 | 7.80 | 3.92 (low Kvco band) | 5.97 (high Kvco band) | 58.2 | 57.2 |
| ss (125 C) | 6.52 | 6.06 | 6.07 (high) | 3.75 (low) | 52.1 | 53.9 |
| ff | 12.07 | 10.15 | 7.44 (high) | 6.34 (high) | 53.4 | 56.8 |
| tt, 125 C | 7.17 | 7.50 | 5.72 (high) | 5.96 (high) | 56.5 | 55.5 |
| ff, 125 C | 9.83 | 9.21 | 6.15 (high) | 5.79 (high) | 55.4 | 56.6 |

`loop_bw_mhz` is the band nearest to or furthest outside the 3 to 8 MHz window, so the band it names can change with a small change of K_d. At tt the low Kvco band moved from 3.92 to 4.12 MHz and the high one from 5.69 to 5.97 MHz. Cold start and relock do not change, because they come from the time-domain loop.

The lower K_d at ff weakens the loop's suppression of supply tones. `supply_jitter_pp_ps` at ff rises from 3.78 ps with the chord to 4.46 ps with the fit (model bench, ff, schematic), against at most 3 ps, so that row was missed before the change and is missed by more now. At tt it falls from 2.05 to 1.95 ps.
