# QVCO: systematic I/Q error of the drawn core and the output loads

With the drawn core extracted, the qvco bench read a mean of -1.24 deg at the tanks over its 16 samples at tt, and -2.17 to -0.28 deg in the CI run of d92337e, where the schematic core reads within 0.1 deg of zero. The same bench with no mismatch (`signoff sim ... qvco --corner tt --samples 0`, extracted core) read -1.156 deg at the tanks, -1.148 deg at the taps and -1.299 deg at i and q. The schematic core with the same bench read +0.019 deg. The error is therefore a property of the drawing, not of the draw.

## Cause

We summed the extracted capacitance of every pair of nets and compared each pair with its images under the core's quarter-turn symmetry (i_p to q_p, q_p to i_n, i_n to q_n, q_n to i_p, and the half nets with them). For the I/Q error only the alternating sum over the four images counts, since a p against n imbalance that both cores share cancels to first order. Every large term came from the eight coupling tracks:

| Pair of nets | Images (fF) | Alternating sum (fF) |
|---|---|---|
| bx of one pair to px of the next pair | 12.83, 12.81, 12.81, 0.26 | 12.58 |
| px to vss | 54.33, 54.54, 64.12, 53.96 | 9.95 |
| px_ip to ibias | 3.88 and none | 3.75 |
| bx_qn to cs_i and cs_q | 4.27 each, 0.63 elsewhere | 3.64 each |

The four coupling pairs stand in one stack, px_ip bx_ip, px_qp bx_qp, px_in bx_in and px_qn bx_qn, 4 um apart. Neighbouring pairs are a quarter period apart, so the three gaps in the stack couple each pair to the next in one direction of the ring, but the fourth link of the ring (bx_qn to px_ip) does not exist, because the stack is not closed. The two end tracks had ibias and cs as their outer neighbours instead.

We checked this on copies of the nominal extracted run with the capacitors moved by hand (scratch, tt, no mismatch):

| Extracted core | Tanks (deg) | Outputs (deg) |
|---|---|---|
| as drawn | -1.156 | -1.299 |
| the three links between pairs moved to vss | +0.379 | +0.341 |
| those and the end tracks' couplings to ibias and cs moved to vss | +0.369 | +0.343 |
| every pair of nets set to the mean of its four images | -0.023 | -0.034 |

## Fix in the core

A vss shield (metal2, 0.6 um) now stands in the middle of each of the five gaps of the coupling stack, at y = 86.0, 91.6, 97.2, 102.8 and 108.4 um, from x = -467.4 to +467.4 um. Both ends are tied to the vss track by metal3 risers beyond the coupling span. Every coupling track then has a shield 2 um away on its outer side, and no track of one pair sees another pair. The block is 3 um wider (178,550 um2).

In the new extraction the largest alternating sum is 0.91 fF (bd to vb1). px carries 140.4 to 141.8 fF and bx 134.9 to 135.8 fF, about 6 fF more than before. `signoff run signoff/qvco_core.toml` passed (DRC, LVS, extraction, core_start 2.54 at ss and 3.79 at its highest corner, as before).

| Extracted core, qvco bench at tt, no mismatch | Before | With shields |
|---|---|---|
| Tanks | -1.156 deg | +0.015 deg |
| Taps | -1.148 deg | +0.007 deg |
| Outputs i and q | -1.299 deg | -0.015 deg |
| Frequency at code 32 | 3.7707 GHz | 3.7641 GHz |

The qvco_start bench at ss on commit 56c9810 reads startup_gain_ss 2.49 (2.48 in the CI run of 971611b) and a body forward bias of 0.159 V at 125 C. The shields lower the frequency by 6.6 MHz (0.18 %). The loop bench at tt on commit d830b0f (shields, former buffer, extracted core and bank) read power 34.22 mW, lock_start 80.6 ps, lock 0.72 ps, agreement 8.5 % (4.3 % in the CI run of 971611b), transistor counts 32 and 32, correction_ok 1 and loop share 1.04, in 385 s of wall time and 12.0 ngspice CPU minutes. The bank bench at ss on commit 56c9810 (extracted core and bank) reads range_high 4.104 GHz against 4.111 GHz in the CI run of 971611b, 4 MHz above its limit of 4.10 GHz, with range_low 3.266 GHz and band_overlap 0.567.

## Wire resistance of the coupling tracks

The extraction is capacitance only, so the resistance of the coupling tracks is in no simulation. Each track carries its coupling current from the capacitor beside the driving tap to the series resistor in the driven half. From the via positions in the GDS and Magic's 0.125 ohm/sq for metal2 (0.6 um tracks), the spans are:

| Net | Span (um) | Resistance (ohm) |
|---|---|---|
| px_ip, bx_ip | 146, 105 | 30, 22 |
| px_qp, bx_qp | 534, 525 | 111, 109 |
| px_in, bx_in | 874, 915 | 182, 191 |
| px_qn, bx_qn | 486, 495 | 101, 103 |

These add to the 250 ohm series resistors. Their alternating sum over the four images is 0 ohm for px and 1 ohm for bx, because the I and Q halves are mirror images, so to first order they give no I/Q error. Within each core the p and n paths differ by about 150 ohm, though, which can move the coupling phase and the start-up gain in silicon away from the extracted figures. This has not been simulated. Wider tracks for the long links would take most of it out.

## The divider on i

In the IP the I buffer clocks the divider and the Q buffer a disabled copy. The copy is trimmed for equal clk charge (`divider-input-cap.md`), but equal charge is not equal timing, and the qvco bench had neither divider. We added both to a copy of the nominal extracted run (scratch, tt, no mismatch):

| Output loads | Outputs (deg) | CPU time of the run |
|---|---|---|
| no divider (the bench as it was) | -0.015 | 27 to 32 s |
| divider on i, disabled copy on q (the IP) | +0.331 | 41 s |
| divider on i, running copy on q | +0.014 | 53 s |

The disabled copy delays q by 0.23 ps more than the running divider delays i. The likely reason, not checked in a separate run, is that its trim supplies the missing Miller charge through a gate that conducts from its threshold upwards, so the charge is drawn early in the rising edge of q, while the running divider's Miller charge comes after its clock gate switches, near the middle of the edge.

A running copy removes the error, but it costs about the divider's own power (0.79 mW at tt, `divider_speed`), and the whole transistor runs of the loop bench would then simulate a second running divider. In the qvco deck one running divider costs about 14 s of CPU, and the loop bench at ff has too little room left under half its limit for that. The IP keeps the disabled copy, and the fix is in the divider's trim (next section).

The qvco bench now carries the divider on i and the disabled copy on q, as the IP does, so that its rows see this error. That costs about 14 s of CPU a sample.

The sampler on the Q buffer is already a copy of the I sampler, with a disabled pump for the I pump's gate load. The qvco bench disables both pumps. With the I pump enabled as in the IP (no pulses), the nominal run on commit 56c9810 moved by -0.006 deg at the outputs (+0.358 to +0.352 deg) and by -0.010 deg at the tanks, so the sampler loads were not changed. The flops' seq_d inputs are also equal loads (`outbuf-iq-timing-mismatch.md`).

## Trim of the disabled divider

A timing error at vdd/2 depends only on the clk charge drawn before the crossing. We took the trim out of the disabled copy and put a trim of the same kind on the running one instead: xgrun, an nfet gate on clk with source and drain on en_b, which forms a channel only while the divider runs. It draws its charge from its threshold upwards, early in the rising edge, like the disabled copy's own early charge. Its length was set in scratch runs of the nominal qvco deck (tt, extracted core, no mismatch):

| Trim | Outputs i and q (deg) |
|---|---|
| xgcomp 0.42/0.43 um on the disabled copy (former) | +0.336 |
| none | +0.166 |
| xgrun 0.42/0.7 um on the running copy | +0.033 |

Taking the trim off the disabled copy removes only half of the error, so the disabled divider still loads q earlier in the edge than the running one loads i, even without it. The runs are in `/work/runs/wt_iq2/qvco_nom_base` and `scratch_div_none`, `scratch_div_r70` beside it (`run_init.log`).

The two copies now draw unequal charge per cycle. divider_speed at tt reads clk_cap_ff 9.62 fF running and clk_cap_off_ff 7.54 fF disabled (8.15 and 8.14 fF before), with the divider's power unchanged at 0.793 mW (`/work/runs/wt_iq2/div_speed_tt`). The falling edges of i and q and the average load on each buffer therefore differ by about 2 fF out of about 140 fF, which no row reads. The device count is unchanged, so the loop bench simulates the same circuit size.

The buffer rows on commit 8efa495 (schematic, `signoff sim`): toggle_swing 0.06, 0.10 and 0.05 V and slope_regulation 5.5, 12.8 and 11.9 % at tt, ss and ff, with sequence_from_lag and sequence_from_lead met at tt (`/work/runs/wt_iq2/div_drive_*`, `div_slope_*`, `div_seq_tt`). These equal the figures before the change.

## Results

qvco bench, 16 samples at tt, extracted core and bank, schematic buffers (`signoff sim`):

| Figure | CI run of d92337e | Shields (0bf8ddb), no dividers | Shields, dividers of the IP | Trim on the running divider (8efa495) |
|---|---|---|---|---|
| Tanks, range | -2.17 to -0.28 deg | -1.06 to +1.02 deg | -0.98 to +1.03 deg | -1.16 to +1.30 deg |
| Tanks, mean (iq_mean, within 0.5 deg) | -1.24 deg | -0.10 deg | -0.10 deg | +0.16 deg |
| Tanks, sigma (iq_sigma) | 0.64 deg | 0.68 deg | 0.68 deg | 0.64 deg |
| Outputs, range (iq_error_out, within 3 deg) | -2.81 to +1.40 deg | -1.44 to +2.76 deg | -1.20 to +3.18 deg | -2.77 to +2.18 deg |
| Outputs, mean | | +0.68 deg | +1.02 deg | +0.10 deg |
| Outputs, sigma (iq_sigma_out, at most 1 deg) | 1.34 deg | 1.40 deg | 1.46 deg | 1.61 deg |

The tanks now meet iq_mean. With the divider loads of the IP and the former trim one sample (seed 2) read +3.18 deg at the outputs, so iq_error_out was missed. With the trim on the running divider every sample is within 3 deg (`/work/runs/wt_iq2/qvco_tt_16_div`). That run's base also carries the tail gates' low-pass in the core, and its tanks read differently on the same seeds, so its samples are not paired with those of the columns before it. The outputs' sigma is the buffers' own mismatch (`outbuf-iq-timing-mismatch.md`). With that note's second attempt on top of the trim (commit fc6d2fc) the same seeds read -2.77 to +2.19 deg at the outputs with a mean of +0.11 deg and a sigma of 1.54 deg, and the tanks -1.17 to +1.30 deg with a mean of +0.16 deg and a sigma of 0.65 deg (`/work/runs/wt_iq2/att2_qvco_tt_16`).
