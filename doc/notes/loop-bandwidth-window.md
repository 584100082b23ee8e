# Loop bandwidth over the settling range: the lock-voltage window

## Seen

With the QVCO core and the bank extracted, the model bench read loop_bw 2.36 MHz at ss against 3 to 8 MHz (CI run of 2866226, and again here in /work/runs/wt_window/model_ss_base on 7d4347a). The worst band was code 6, locking at 1.10 V on the flat top of the varactor curve at 26 MHz/V. Over the usable bands and the corners Kvco ran from 26 to 67 MHz/V, a ratio of 2.6, while the loop gain may move by 2.67 in the 3 to 8 MHz window. The detector's own spread over the corners (-8 to +11 %) leaves nothing for Kvco.

The model also judged only two points a corner: the usable bands with the lowest and the highest Kvco, each at its own lock voltage. A band that the search leaves near a grid point, or that drifts after lock, can meet any slope of its curve between 0.40 and 1.30 V.

## Cause

The varactor gates sit on one tap at 0.70 vdd, below the 1.95 V oxide limit (see the note on the varactor oxide), so the units stop inverting once vctrl passes about 1.1 V. The slope per step of the model's vctrl grid at code 0 reads as follows (model bench, runs model_tt_base, model_ss_base and model_ff_window in /work/runs/wt_window):

| Grid step | tt | ss | ff |
|---|---|---|---|
| 0.400 to 0.625 V | 73.7 | 69.1 | 73.2 |
| 0.625 to 0.850 V | 76.9 | 71.6 | 84.7 |
| 0.850 to 1.075 V | 58.3 | 54.4 | 69.9 |
| 1.075 to 1.300 V | 32.5 | 28.0 | 44.1 |

in MHz/V at code 0 (4.19, 4.09 and 4.29 GHz at vmid). At 4.000 GHz the figures scale by about (4.0 / f)^3. Below 1.075 V the slope stays within 1.35 to 1 of itself, and above it the slope halves.

## Fix

The loop is kept off the flat top by the ctrl. A window comparator on vctrl (vctrl_window) tells the ctrl when vctrl lies above vmid + 0.18 (vdd - vmid) or below 0.60 vmid, 1.02 and 0.51 V at tt. When the sampling loop's first exact lock window finds vctrl outside, the code steps one toward the window, vctrl is preset to vmid and the helper acquires again. The settling range is then the window, and the model judges every band that reaches N fref in it, at both ends and on every grid segment between, with the window widened by 20 mV for the comparator's trip error.

- The upper edge plus 20 mV stays under the 1.075 V grid point at every corner (1.057 V at ff), so no judged slope comes from the flat top.
- A code step moves the lock voltage by 12.5 to 18 MHz, some 0.3 V, and the window spans about 30 MHz of a band at ss, so one step lands inside it.
- The edges hang on vmid, which the bias block holds near 0.85 V at every corner. Edges in fixed fractions of vdd would put the upper edge 10 % higher at ff than at ss, and one of them could not stay off the flat top at ff and also clear the lock voltages that the search leaves at ss (up to 0.93 V).
- The comparator adds about 16 fF on vctrl (C2 from 668 to 684 fF at tt and from 710 to 726 fF at ss), which cost 0.33 deg of phase margin at ss.

A loop-gain calibration that trims the sampling pump's gm from the counted Kvco was not chosen. It needs a trimmable pump and a Kvco measurement in the logic, and it would still leave the ss phase margin at the highest slope, which the window does not change either.

## Results

Model bench with the window, drawn QVCO and bank extracted, the other blocks schematic, at commit 7a879f5 (ss) and fbef240 (tt and ff), whose design files are the same:

| Row | tt | ss | ff |
|---|---|---|---|
| loop_bw, worst point (MHz) | 6.26 | 5.73 | 7.03 |
| loop_bw, range over the settling range (MHz) | 4.78 to 6.26 | 4.44 to 5.73 | 5.80 to 7.03 |
| Kvco over the settling range (MHz/V) | 50.4 to 67.8 | 51.1 to 68.1 | 56.2 to 69.4 |
| phase_margin (deg) | 53.30 | 50.73 | 51.69 |
| fll_margin (deg) | 60.07 | 65.96 | 54.23 |
| cold_start (us) | 17.14 | 16.69 | 18.43 |
| relock at 125 C (ns) | 290 | 318 | 254 |

Runs in /work/runs/wt_window/model_tt_window, model_ss_window and model_ff_window. Against the bench before the window (model_ss_base) the ss bandwidth went from 2.36 to 4.44 MHz at its lowest point, and the ss phase margin from 51.37 to 50.73 deg, of which 0.33 deg is the comparator's load and the rest the judging of the interior grid step (68.1 MHz/V against 67.3 at the band's own lock voltage).

The loop bench at tt, with the comparator in the top level (run /work/runs/wt_window/loop_tt, same design files), read power_mw 34.27 against 34.25 in the CI run of 2866226 (the comparator draws at most 17.7 uA at tt on its own bench, at a trip point), agreement 8.74 %, 32 edges in every reference cycle of the transistor run and transistor_correction_ok 1. At ss (run loop_ss) it read agreement 37.16 % and transistor_correction_ok 0 (+41.9 to -53.0 ps), as the CI run did (36.9 %, +41.9 to -52.7 ps). Those misses come from the settling run's load on vctrl and the transistor run's start offset, which the window does not change.

The phase margin at ss has 0.73 deg to spare. It is set by the steepest step of the curve (0.625 to 0.850 V), where the loop settles most often, so the window cannot raise it.

## Cold starts and the window

The search leaves the lock voltage near vmid, and in the model's cold starts (five band shifts over one code step, eight seeds each, files of the runs above) it lay between 0.725 and 0.948 V at tt, 0.727 and 0.927 V at ss and 0.766 and 0.938 V at ff. That is 73 mV or more inside the upper edge and over 200 mV inside the lower one, so no cold start took a window step and cold_start kept its figures.

A start that does need a step acquires twice. With the bands moved after the search so that the loop would settle 50 mV outside an edge, lock rose 18.3 to 27.1 us after reset at tt, 16.6 to 21.0 us at ss and 19.4 to 25.9 us at ff (model, four seeds a case, scratch runs on the same files). Such a start is over the 20 us of the cold-start row. It needs the bands to move by some 10 MHz or more between the search and the lock, or a search that ends a code off, which the cold-start row does not cover. The logic bench now runs that case on the measured files, and the three attempts at it are in `logic-window-step-start.md`.

## First placement of the check

The window was first checked when the helper's flags had stayed clear for a window, before the sampling pump took over. A lock 5 mV outside the upper edge then did not step (logic bench). The helper's dead zone lets vctrl rest up to about 12 mV from the lock voltage with the nominal parameters, and some 50 mV with the measured 0.64 ns dead zone at ss. The check was moved to the sampling step, on its first lock window that reads exactly on target, where the sampling loop holds the lock voltage. This costs one lock window (1 us) on the starts that step.

## The pump's tail fault

With loop_bw missed at ss the planted fault tests/faults/sspump_tail_length.patch could not be judged. With the window, a scratch copy with the patch applied (model bench, runs in /work/runs/wt_window/fault) reads:

| Figure | tt | ss | ff |
|---|---|---|---|
| kd_ua_per_rad, design and fault | 7.80, 9.93 | 6.06, 6.38 | 10.15, 14.16 |
| loop_bw_mhz, design and fault | 6.26, 7.74 | 5.73, 5.99 | 7.03, 9.42 (missed) |
| phase_margin_deg, design and fault | 53.30, 47.28 (missed) | 50.73, 49.43 (missed) | 51.69, 42.88 (missed) |

The fault moves the detector gain most at ff (+39 %, against +27 % at tt and +5 % at ss), where loop_bw leaves the window, so the fault entry stays on loop_bw. The phase margin misses at every corner as well.
