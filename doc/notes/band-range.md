# Band range: the lowest bands under 45 MHz

## Seen

The plan asks each band to tune at least 45 MHz over vctrl 0.40 to 1.30 V, so that adjacent bands overlap by about half a band. With the drawn QVCO core and bank extracted, the bank bench of the CI run of d92337e reads the narrowest band at 23.9, 27.0 and 37.3 MHz and the widest at 59.3, 53.8 and 64.4 MHz at tt, ss and ff. The tt figure is code 39, one of the bench's scattered eight-cycle points, and the same run reads a step of -5.8 MHz at tt (see the section on bench scatter).

## Cause

At a given tank inductance the tank capacitance is C = 1 / (w^2 L), and a change dC of the varactor moves the frequency by

    df = 2 pi^2 L f^3 dC

so one varactor gives each band a range that grows with the cube of the band's frequency. With the range of every band scaled to 4.000 GHz by (4 GHz / f)^3 (bands.txt of the same CI run), the bands read 49.8, 52.4 and 49.0 MHz on average at tt, ss and ff. At ff, where the points scatter least, every band lies between 48.5 and 52.3 MHz, and the exponent fitted over the 64 bands is 2.90. The varactor works the same in every band, and the lowest band is narrowest only because it sits lowest.

The narrowest range is therefore R4 (f_low / 4 GHz)^3, where R4 is the range at 4.000 GHz and f_low the bottom of the lowest band:

| Corner | f_low (GHz) | (f_low / 4 GHz)^3 | R4 (MHz) | Predicted narrowest (MHz) | Read (MHz) | R4 that 45 MHz needs |
|---|---|---|---|---|---|---|
| tt | 3.434 | 0.633 | 49.8 | 31.5 | 23.9 | 71.1 |
| ss | 3.266 | 0.544 | 52.4 | 28.5 | 27.0 | 82.7 |
| ff | 3.616 | 0.739 | 49.0 | 36.2 | 37.3 | 60.9 |

Written as a capacitance ratio, R4 = (dC / C) x 2 GHz, where dC is the varactor's large-signal change over 0.40 to 1.30 V and C the whole tank at 4.000 GHz. Today dC / C is about 2.5 %. The row needs 3.6 % at tt, 4.1 % at ss and 3.0 % at ff on the present span of the bank, which the plan's bound of 5 % still allows.

The plan's pairing of 45 MHz with a Kvco near 50 MHz/V holds at 4.000 GHz (45 MHz over 0.9 V), and the band that locks there reads 47.9 MHz at tt in the same run (code 13). It can't hold at 3.27 GHz as well.

## What the loop allows

Kvco at lock depends only on the varactor's slope, because the tank capacitance at 4.000 GHz is fixed, so a varactor that is s times stronger gives s times the Kvco in every band and across the whole vctrl window. It also adds its own capacitance to vctrl, where the QVCO's control input reads 0.47 pF of the 0.68 pF of C2 at tt (varactor_load at 1 GHz, see the note on the model's step agreement).

We ran the loop model on the parameter files of the same CI run with each code's varactor part of 1/f^2 scaled by s about vmid, C2 raised by (s - 1) times that input (0.47, 0.52 and 0.36 pF at tt, ss and ff) and, in the last two rows, the detector's charge table scaled by 1/s. No transistor was simulated for this table.

| s | Detector | C2 raised | Kvco in the window, tt / ss / ff (MHz/V) | loop_bw, tt / ss / ff (MHz) | phase_margin, tt / ss / ff (deg) |
|---|---|---|---|---|---|
| 1.00 | as drawn | | 50 to 68 / 51 to 68 / 55 to 69 | 4.77 to 6.28 / 4.44 to 5.75 / 5.72 to 7.00 | 53.25 / 50.66 / 51.80 |
| 1.10 | as drawn | yes | 55 to 75 / 56 to 75 / 61 to 76 | 5.17 to 6.77 / 4.80 to 6.17 / 6.21 to 7.58 | 50.05 / 47.12 / 48.87 |
| 1.35 | as drawn | yes | 68 to 92 / 68 to 92 / 74 to 94 | 6.10 to 7.84 / 5.55 to 7.07 / 7.31 to 8.93 | 42.29 / 38.83 / 41.35 |
| 1.35 | 1/1.35 | no | 68 to 92 / 68 to 92 / 74 to 94 | 4.77 to 6.27 / 4.40 to 5.74 / 5.68 to 7.04 | 53.29 / 50.71 / 51.66 |
| 1.35 | 1/1.35 | yes | 68 to 92 / 68 to 92 / 74 to 94 | 4.67 to 6.09 / 4.29 to 5.54 / 5.59 to 6.90 | 50.16 / 47.27 / 49.37 |

- The phase margin falls by about 0.3 deg for every percent of Kvco, because the crossover moves up toward the filter's pole. The ss margin has 0.66 deg in hand, so no stronger varactor keeps phase_margin while the detector stays as drawn.
- The detector gain must be re-centred by 1/s (the sampling pump's gm) for any s above 1, and loop_bw then stays where it is.
- The varactor's own load on vctrl still costs 3.4 deg at ss at s = 1.35, so the filter (R and C1 against the larger C2) must be re-centred as well.

Neither the pump nor the filter belongs to the QVCO, so a varactor that meets the row on today's span needs a loop that is re-centred around it.

## The span of the bank

The second lever is f_low. range_low asks at most 3.90 GHz at every corner, and the lowest band sits about 10.7 % higher at ff than at ss, so ff decides how far f_low may rise. With f_low at 3.90 GHz at ff the ss band would sit near 3.52 GHz and still need an R4 of 66 MHz there. The span alone can't meet the row, and every MHz it buys is taken from the coverage margin at ff, which the plan sets near 150 MHz.

## Attempts

Each attempt ran on a scratch copy of 4984f20 with the change below, with the QVCO core and the bank drawn, extracted and merged, and every other block from its schematic. The bank bench, the model bench (one deck at a time) and the oxide bench ran at tt, ss and ff, in /work/runs/wt_band/a1, a2 and a3. The first line of each table is the CI run of d92337e.

1. Larger varactor units. Each unit is 14.5 um by 0.5 um (two fingers of 7.25 um), 1.45 times the area, with the 0.5 pF coupling capacitors and the gate taps as they were. The units' p-wells grow 1.1 um at top and bottom. DRC and LVS clean, core_startup 3.05, 2.52 and 3.74 at tt, ss and ff.
2. A smaller bank. Every MIM unit is 0.89 times its side (3.10, 2.95, 2.87, 2.82, 2.80 and 2.79 um for bits 0 to 5) with the switches as they were, which takes about a quarter off the switched capacitance and lifts the lowest band. DRC and LVS clean, bank_steps dnl_lsb 0.252, 0.196 and 0.316 (worst at step 16), a mean step of 5.76 fF at tt against 7.7 fF before, and 19,263 um2 against 20,730 um2.
3. Both. Units of 15.5 um by 0.5 um (1.55 times the area) with the bank of attempt 2.

Bank bench, extracted:

| Run | Narrowest, tt / ss / ff (MHz) | Widest, tt / ss / ff (MHz) | Mean range at 4 GHz (MHz) | range_low (GHz) | range_high (GHz) | band_overlap |
|---|---|---|---|---|---|---|
| CI run of d92337e | 23.9 / 27.0 / 37.3 | 59.3 / 53.8 / 64.4 | 49.8 / 52.4 / 49.0 | 3.434 / 3.266 / 3.616 | 4.210 / 4.111 / 4.321 | 0.366 / 0.546 / 0.721 |
| 1 | 46.2 / 38.7 / 51.4 | 75.2 / 73.8 / 82.3 | 70.4 / 72.6 / 68.8 | 3.418 / 3.251 / 3.590 | 4.194 / 4.099 (missed) / 4.300 | 0.718 / 0.636 / 0.796 |
| 2 | 37.2 / 31.5 / 42.3 | 62.9 / 53.7 / 61.5 | 51.4 / 50.4 / 48.7 | 3.609 / 3.446 / 3.787 | 4.256 / 4.153 / 4.362 | 0.539 / 0.659 / 0.774 |
| 3 | 43.7 / 51.0 / 62.0 | 86.5 / 82.2 / 89.7 | 73.8 / 76.9 / 72.7 | 3.587 / 3.414 / 3.754 | 4.234 / 4.137 / 4.342 | 0.612 / 0.629 / 0.847 |

Model bench (loop model on the measured blocks) and oxide bench, extracted:

| Run | Kvco in the window, tt / ss / ff (MHz/V) | loop_bw, tt / ss / ff (MHz) | phase_margin, tt / ss / ff (deg) | C2, tt / ss / ff (pF) | oxide_peak_v, tt / ss / ff (V) |
|---|---|---|---|---|---|
| CI run of d92337e | 50.2-68.0 / 51.2-68.3 / 55.3-69.1 | 4.77-6.28 / 4.44-5.75 / 5.72-7.00 | 53.25 / 50.66 / 51.80 | 0.684 / 0.726 / 0.672 | 1.816 / 1.725 / 1.905 |
| 1 | 72.4-95.4 / 73.5-97.5 / 77.4-95.2 | 6.45-8.14 / 5.91-7.43 / 7.53-8.97 | 42.05 / 38.06 / 41.04 | 0.812 / 0.871 / 0.805 | 1.816 / 1.725 / 1.905 |
| 2 | 50.5-68.3 / 51.3-69.6 / 56.1-70.2 | 4.79-6.30 / 4.45-5.84 / 5.79-7.11 | 53.15 / 50.20 / 51.43 | 0.684 / 0.726 / 0.672 | 1.815 / 1.725 / 1.905 |
| 3 | 76.9-100.9 / 78.1-103.5 / 80.9-101.6 | 6.75-8.45 / 6.16-7.71 / 7.77-9.40 | 39.95 / 35.73 / 38.60 | 0.839 / 0.903 / 0.833 | 1.815 / 1.725 / 1.905 |

The oxide peak is on the bank's on switches at code 63 in every run. The varactors' own peak moves little: 1.888 V at ff in the CI run, 1.876 V in attempt 1 (the larger unit takes a smaller share of the swing through its coupling capacitor) and 1.893 V in attempt 2.

- Attempt 1 scales the range at 4 GHz by 1.40, a little less than the area, because the coupling capacitor now stands 7 times the unit instead of 10. It meets the row at tt and ff but not at ss, where the lowest band sits lowest. The varactor's mean capacitance pulls range_high at ss to 4.099 GHz. Kvco rises by about 1.4, loop_bw leaves its window at tt and ff, and the phase margin falls to 38 to 42 deg, as the analysis above predicts. supply_jitter rises from 2.19, 1.28 and 5.46 ps to 4.16, 3.43 and 7.08 ps, because the gate taps hang on vdd and a stronger varactor follows them harder. Not kept.
- Attempt 2 leaves Kvco and the loop where they were and gains what the cube law gives for the higher f_low, 4.5 MHz at ss and 5 MHz at ff. range_high at ss gains 42 MHz of margin, and the coverage margin at the bottom of ff falls from 284 to 113 MHz, under the 150 MHz or so that the plan leaves there. The model's other rows hold, with less room at two places: cold_start at ff reads 19.98 us against 18.74 us (limit 20 us), and the phase margin at ss 50.20 deg against 50.66 deg. The model bench reads the supply and bias sensitivities at code 16, which moves from 3.97 to 4.06 GHz at tt, and there they grow by about 27 %, so supply_jitter reads 2.81, 1.95 and 6.75 ps and jitter 0.353, 0.313 and 0.410 ps.
- Attempt 3 meets the row at ss and ff (51.0 and 62.0 MHz). At tt the cube law on the same run gives 54.5 MHz for the lowest band, and the bench reads 43.7 MHz at code 57, one of its scattered points. It breaks loop_bw and phase_margin further than attempt 1, and supply_jitter reads 5.24, 5.10 and 7.81 ps. Not kept.

## Bench scatter

The bank bench's eight-cycle points scatter more than the 3 MHz that its comments give. Against a smooth fit over the 64 codes, the band ends of the CI run deviate by up to 14.1 MHz at tt, 8.2 MHz at ss and 2.6 MHz at ff, and attempt 2 reads a step of -9.3 MHz at tt. The narrowest band at tt is then a scattered point in every run above (codes 39, 57, 60 and 57), and range_min_mhz at tt says little about the varactor. Only ff, where the points lie within 2.6 MHz of the fit, shows the cube law cleanly.

## Checks on the bank of attempt 2

The benches below ran on the files of the unmerged commit c75d763 (the bank of attempt 2, extracted, with the QVCO core as drawn), one at a time, in /work/runs/wt_band/keep, keep2 and keep3, besides the attempt 2 runs above.

| Bench | Row | Figure | CI run of d92337e |
|---|---|---|---|
| bank.toml | bank_steps (dnl_lsb), tt / ss / ff | 0.252 / 0.196 / 0.316 | 0.047 / 0.027 / 0.134 |
| qvco_start, ss | startup_gain_ss | 2.48 | 2.48 |
| qvco_start, ss at 125 C | body_forward_bias | 0.164 V | 0.164 V |
| qvco, 16 samples at tt | iq_error | -1.59 to +0.99 deg | -2.17 to -0.28 deg |
| qvco, 16 samples at tt | iq_sigma | 0.79 deg | 0.64 deg |
| qvco, 16 samples at tt | iq_error_out | -2.75 to +2.78 deg | -2.81 to +1.40 deg |
| spur, tt | ref_spur | -79.6 dBc | -79.5 dBc |
| loop, tt | power | 34.22 mW | 34.23 mW |
| loop, tt / ss / ff | lock_start (ps) | 79.8 / 78.6 / 81.6 | 82.1 / 80.4 / 80.7 |
| loop, tt / ss / ff | lock (ps) | 0.74 / 0.63 / 1.10 | 0.61 / 0.57 / 0.84 |
| loop, tt / ss / ff | agreement | 10.0 / 12.2 / 6.0 % | 4.3 / 8.5 / 6.9 % |
| loop, tt / ss / ff | transistor counts and correction_ok | 32 and 32, 1 at every corner | 32 and 32, 1 at every corner |
| loop, tt / ss / ff | transistor_loop_share | 0.96 / 1.01 / 0.98 | 0.98 / 0.90 / 0.89 |
| model at 125 C, tt / ss / ff | relock | 290 / 278 / 272 ns | 300 / 292 / 254 ns |
| qvco_seq, tt | sequence_from_lag, sequence_from_lead | 1 and 1 | 1 and 1 |
| vctrl_leak, tt at 125 C | standby_leak | 3.93 nA | 3.93 nA |

The qvco bench holds the bank at code 32, which the smaller bank moves from 3.77 to 3.89 GHz at tt, so its I/Q figures now describe a tank nearer 4 GHz. Their mean at the tanks moves from -1.24 to -0.75 deg and their sigma from 0.64 to 0.79 deg. vctrl_leak at ss and ff, qvco_seq at ss and ff and the crossings were not run on the bank of attempt 2.

The bank bench took 174, 159 and 166 s at tt, ss and ff (171, 174 and 170 s in the CI run). The model bench, with one deck at a time, took 146, 138 and 178 s of ngspice CPU time for its measurements (168, 159 and 233 s in the CI run on a loaded machine), and the loop bench took 14.2, 12.0 and 18.6 CPU minutes at tt, ss and ff (15.1, 14.6 and 20.7 in the CI run), so neither bench is slower.

## Outcome

Attempt 2 met every row that it was run on, but it was not taken into the product, and the bank stays as it was (units of 3.48 to 3.13 um). With the bank's units at 0.89 times their former side the bank bench reads the narrowest band at 37.2, 31.5 and 42.3 MHz at tt, ss and ff, so the row is still missed, and the cube law on the same runs puts the lowest band at 38.5, 32.7 and 42.0 MHz. Against that gain it took the cold start at ff to 19.98 us of the row's 20 (18.74 before), while the tail gate filter and the clk domain's reset synchroniser, made at the same time, move the cold start at ff by themselves (19.60 us with the filter). It also moves the fixed codes at which the model bench reads the supply and bias sensitivities (code 16, from 3.97 to 4.06 GHz), so supply_jitter read 2.81, 1.95 and 6.75 ps, and it cut the coverage margin at the bottom of ff from 284 to 113 MHz. A bank change that costs the cold start its margin waits for a search with a finer end (`logic-search-resolution.md`). `signoff run signoff/bank.toml` passed on the attempt's bank, with the planted fault's patch moved to its bit table (commit c75d763, not merged).

The row is out of reach with the varactor and the bank alone. The span can't shrink much further, because ff needs f_low under 3.90 GHz, and every stronger varactor that meets the row moves Kvco by the same factor. On the bank of attempt 2 the row needs about 1.5 times the varactor of today (dC / C near 3.8 %), which attempt 3 shows. That design also needs:

- the sampling pump's gm re-centred by about 1/1.5, so that loop_bw returns to its window;
- the loop filter re-centred for the 0.16 to 0.18 pF that the larger units add to C2, which alone cost 2 to 3.5 deg of phase margin in the model;
- gate taps that do not follow vdd, because the varactor's supply pushing grows with its strength, and supply_jitter at tt already reads 4.16 ps with attempt 1 against 3 ps.

Until the loop is re-centred around a stronger varactor, the plan's pairing holds only at 4.000 GHz, where a band tunes about 50 MHz at a Kvco of 50 to 70 MHz/V.
