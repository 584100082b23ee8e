# supply_jitter: where the QVCO's pushing comes from

The stretch row supply_jitter takes the QVCO's pushing as one dc figure, the frequency change of a QVCO run at vdd + 50 mV against the reference run, with the bias block on the same supply. At ff that figure is about -33 MHz/V, which gives 5 ps where the row allows 3. The bias block's QVCO line moves about 2.2 uA/V with vdd at every corner, so the line was the first suspect.

## Split of the pushing

We held parts of the circuit on a supply of their own at the nominal vdd while the rest moved by 50 mV, and read the frequency over 20 to 24 ns. The runs are scratch copies of the model bench's supply run at commit a89fb54 (extracted QVCO core and bank, folders under /tmp, not kept), run for 24.5 ns as the reference run is, since the 7 ns run still creeps with the class-C gate bias.

| Held at nominal vdd | tt (MHz/V) | ss | ff |
|---|---|---|---|
| nothing | -15.8 | -7.4 | -34.5 |
| the bias block's QVCO line | -11.5 | -4.2 | -28.3 |
| the whole bias block (line, vbp, vbb) | -35.5 | -33.6 | -42.9 |
| the core's varactor gate bias divider | | | +11.5 |
| the divider and the QVCO line | | | +16.3 |

- The line gives -4.3, -3.2 and -6.2 MHz/V. A line that did not move with vdd at all would leave ff near -28 MHz/V, about 4.3 ps, so the row can't be met on the line.
- vbp, which is 0.278 vdd, moves the class-C gate bias with the supply and takes off 15 to 29 MHz/V. Its share differs from corner to corner by a factor of two, so a steeper vbp can't cancel ff without overshooting ss.
- The varactor gate bias divider inside the core (vb1 to vb3 and vvb, ratios of vdd) gives about -46 MHz/V at ff. With it held, ff moves the right way by 11.5 MHz/V. This is where the row is decided, and it lies in the varactor region of the core.

The line's path to the tails is also filtered, by the 30 kHz low-pass in the bias block's QVCO leg and now by the tail gate filter (`bias-tail-gate-filter.md`), whose gate capacitance is to the tails' source. At the row's tones of 100 kHz to 50 MHz the line's dc sensitivity is therefore mostly absent, while the model applies it in full.

## Attempts

Attempt 1 was judged with the model bench at tt, ss and ff on the extracted QVCO core and bank. The kept design is a89fb54 with the tail gate filter (runs r14_a1_tt, r14_a1_ss, r14_a1_ff), which read 2.23, 1.21 and 4.96 ps (pushing -12.6, -6.4 and -32.4 MHz/V). The CI run of f713611 read 1.98, 1.24 and 4.91 ps.

Attempts 2 and 3 change the varactor gate bias in the core's schematic, so they were run with the schematic core (`--schematic`) against a schematic baseline of 1591fb3. Run folders are under /work/runs/wt_sj/. At ff the schematic core does not reach 4.000 GHz. Its lowest frequency is 4.011 GHz (code 63, vctrl 0.40 V), because it lacks the extraction's wiring capacitance, and the model stops with "no band reaches N fref within the settling range". The supply run is made before that point, so the schematic pushing at ff is read from the run's model.params, but no row has a figure at ff on the schematic. Attempt 3 was therefore also run at ff on the extracted core, with its new devices and split nets added by hand to the merged extraction in build/ (no wiring parasitics for the new parts). The merged netlist was restored after the run.

| Run | Design | Corner | Source | supply_jitter_pp_ps | pushing (MHz/V) | jitter (ps) | loop_bw (MHz) | phase_margin (deg) | cold_start (us) |
|---|---|---|---|---|---|---|---|---|---|
| base_tt | 1591fb3 | tt | model, schematic | 2.788 | -18.70 | 0.271 | 7.484 | 53.73 | 15.06 |
| base_ff | 1591fb3 | ff | model, schematic | no figure | -48.11 | | | | |
| basex_ff | 1591fb3 | ff | model, extracted | 4.911 | -33.11 | 0.259 | 7.180 | 51.08 | 18.45 |
| a2_tt | attempt 2 | tt | model, schematic | 2.478 | -17.56 | 0.285 | 8.145 | 51.40 | 14.84 |
| a2_ff | attempt 2 | ff | model, schematic | no figure | -42.56 | | | | |
| a3_tt | attempt 3 | tt | model, schematic | 0.281 | -2.11 | 0.286 | 8.184 | 50.93 | 15.05 |
| a3_ss | attempt 3 | ss | model, schematic | 0.445 | +2.76 | 0.268 | 6.682 | 52.16 | 17.22 |
| a3_ff | attempt 3 | ff | model, schematic | no figure | -28.09 | | | | |
| a3x_ff | attempt 3 | ff | model, extracted with the attempt added by hand | 2.889 | -19.37 | 0.276 | 7.830 | 48.23 | 18.48 |

| Attempt | Change | supply_jitter_pp_ps tt, ss, ff | pushing (MHz/V) | Runs | Source | Outcome |
|---|---|---|---|---|---|---|
| 1 | the QVCO line made flat at dc: a steal from gq of (vdd - vgs) / 88 kohm, mirrored from an NMOS diode, and half a copy more in the leg to keep 20 uA | 1.13, 0.87, 3.72 | -6.4, -4.6, -24.1 | r14_s1_tt, r14_s1_ss, r14_s1_ff on a89fb54 with `ip/bias.spice` changed, not committed | model, extracted | reverted, misses at ff |
| 2 | vb1 taken off the divider and held by a pfet diode (w=20 l=0.5, its well at its source) fed from dtop through 20 kohm, which gives 1.12, 1.22 and 0.97 V at tt, ff and ss and moves 0.11 V/V with vdd | 2.478, not run, no figure | -17.6 at tt, -42.6 at ff | a2_tt, a2_ff, commit 78bef8b, reverted in 93e044c | model, schematic | reverted, ff moved by 5.5 MHz/V and loop_bw missed at tt |
| 3 | attempt 2, and vb2 also taken off the divider and held by two stacked nfet diodes (w=40 l=1) fed from dtop through 10 kohm, which gives 1.43, 1.50 and 1.33 V and moves 0.22 V/V | 0.281, 0.445, 2.889 | -2.1, +2.8, -19.4 (-28.1 on the schematic) | a3_tt, a3_ss, a3_ff, a3x_ff, commit bde5b31, reverted in 3b09330 | model, schematic at tt and ss, extracted with the attempt added by hand at ff | reverted, meets the row at every corner but loop_bw misses at tt and phase_margin at ff |

In both attempts the divider keeps its 20 kohm from dtop to vss, so vb3 and vvb stay at 0.96 and 0.22 vdd. The diode voltages were set with dc sweeps of the tap alone at each corner (scratch decks in /work/runs/wt_sj/scratch). The new taps stay within 50 mV of the old ones at tt and ff, while at ss vb1 is 90 mV and vb2 40 mV lower. The oxide bench at ff on the schematic gave 1.909 V (peak at a bank switch, the varactors at 1.899 V) with attempt 3 (a3_oxide_ff) against 1.910 V (the varactors) for 1591fb3 (base_oxide_ff), both under the 1.95 V limit. Relock at 125 C held in every run (218 to 332 ns), and so did fll_margin (53.7 to 68.6 deg). The model bench's wall time did not measurably change: 109 to 155 s for the attempts on the schematic against 156 and 168 s for the baselines, and 173 s for attempt 3 on the extracted core against 166 s, on a shared machine.

Attempt 3 is the first to bring ff under 3 ps, but with no margin, and it breaks two rows that the kept design meets:

- loop_bw at tt rose from 7.484 to 8.145 MHz in attempt 2 and to 8.184 MHz in attempt 3, over the 8 MHz limit, because kvco_high went from 77.0 to 84.5 and 85.2 MHz/V. In attempt 3 the tuning curve at code 32 dropped by 3.4 to 5.6 MHz between 0.40 and 0.85 V and by less than 1.2 MHz above 1.0 V. The dc sweeps put vb1 and vb2 within 2 and 13 mV of their old values at tt, which does not explain it. We did not read the taps in the running core, and the cause was not found.
- phase_margin at ff on the extracted core fell to 48.23 deg against 51.08 deg for 1591fb3 (basex_ff), because kvco_high rose from 68.6 to 76.0 MHz/V there as well.

## What is left

A scratch split of attempt 3's supply run at ff (the extracted core with the attempt added, frequency over 1 to 7 ns as the model bench reads it, folder /work/runs/wt_sj/split_ff) shows where its -19.4 MHz/V comes from.

| Held at nominal vdd | pushing at ff (MHz/V) |
|---|---|
| nothing | -19.4 |
| the divider string (vb3 and vvb) | -6.1 |
| dtop, so the divider and both diode feeds | +15.8 |

- The two diode taps still give about -22 MHz/V at ff. Attempt 2 showed that vb1 matters little there, so most of it should be vb2's, whose varactors sit in their C-V transition at vctrl = 0.85 V when the thresholds are high at -40 C. The split did not separate the two.
- vb3 and vvb on the divider give about -13 MHz/V. vb3 sits 70 to 80 mV under vdd and can't be held by a diode fed from vdd.
- Everything outside the varactor gate bias gives about +16 MHz/V at ff.

A vb2 reference that moves less than 0.22 V/V would move ff further towards zero, but the loop_bw and phase_margin misses show that the taps can't be moved without retuning the loop's gain, because they shift the tuning curve as well. The other path from attempt 1's analysis still holds: in a scratch supply run on attempt 1's netlist, the tail mirror at l=1 took about 10 MHz/V off ff, but needs a start boost on the line because the tails' gate area grows fourfold and the START wait is 320 ns.

With three attempts recorded, the row stays open. The kept design reads 4.91 ps at ff (CI run of f713611, extracted). The best attempt reads 2.889 ps at ff (attempt 3, extracted with a hand patch), at the cost of loop_bw at tt and phase_margin at ff.
