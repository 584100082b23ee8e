# outbuf: timing mismatch of the CMOS path

The budget gives the buffer path 0.6 deg of I/Q sigma at the outputs. With the buffer of `outbuf-iq-fourth-attempt.md` the qvco bench read 1.40 deg at i and q against 0.72 deg at the taps (16 samples at tt, extracted core, commit 0bf8ddb), so the buffers added about 1.2 deg. The bench of the buffers alone (`outbuf_iq`, ideal taps, 16 samples at tt) read 2.07 deg, with a rising-edge delay sigma of 1.02 ps at i and 1.06 ps at q, against 0.55 and 0.68 ps for the falling edges.

## Where it comes from

The rising out_p edge is made by the self-biased inverter's nfet, the second inverter's pfet, the third inverter's nfet and the driver's pfet. By the per-device shifts of the fourth attempt the self-biased nfet (8/0.15 um, 4.3 mV Vt sigma) gives about half of the variance. The kit's nfet_01v8 multiplies its Vt mismatch by (0.064/l + 0.992), which is 1.42 at l = 0.15 and 1.21 at l = 0.3, so length buys more than width there. The pfet mismatch has no such term.

## Attempt 1: a long self-biased nfet

This change was made in commit 56c9810 and taken out again, because it slows the loop bench (section Loop bench below). The buffer is the former one.

- The self-biased nfet is 20/0.3 um (1.6 mV Vt sigma) and its pfet 24/0.15 um. A long nfet alone moved the duty at ss up, and the wider pfet brings it back.
- The coupling capacitor grows from 100 to 160 fF for the larger gate, and the self-bias resistor falls from 51 to 18 kohm. With 31 kohm the first step of the toggle search at ss still read a duty of 0.39 to 0.42, because the bias node had not settled.

The nfet width was set in scratch runs of the outbuf_drive deck at ss (schematic). The first step of the toggle search (0.40 V taps) is the one that limits it:

| Self-biased nfet | Self-bias resistor | Duty at 0.40 V | Duty at 0.25 V | Smallest toggling swing |
|---|---|---|---|---|
| 8/0.15 um (former) | 51 kohm | 0.460 to 0.467 | 0.534 to 0.536 | 0.10 V |
| 13/0.3 um | 31 kohm | 0.357 to 0.371 | 0.489 to 0.495 | none |
| 16/0.3 um | 31 kohm | 0.391 to 0.403 | 0.519 to 0.521 | none |
| 20/0.3 um | 31 kohm | 0.418 to 0.429 | 0.548 to 0.552 | none |
| 16/0.3 um | 18 kohm | 0.427 to 0.439 | 0.501 to 0.504 | none |
| 18/0.3 um | 18 kohm | 0.443 to 0.451 | 0.517 to 0.518 | none |
| 19/0.3 um | 18 kohm | 0.449 to 0.457 | 0.525 to 0.526 | none |
| 20/0.3 um | 18 kohm | 0.456 to 0.465 | 0.531 to 0.532 | 0.10 V |

Every row has the 24/0.15 um pfet and the 160 fF capacitor. With 20/0.3 um the window is narrow. The first step at ss passes by 0.006 and the 0.25 V step is 0.018 from its upper limit.

## Results of attempt 1

All on the schematic buffer with `signoff sim`, one corner at a time. The qvco bench has the extracted core and bank, and its figures include the divider loads of the IP (`qvco-iq-systematic.md`).

| Figure | Corner | Former | Attempt |
|---|---|---|---|
| outbuf_iq, 16 samples, i and q | tt | sigma 2.07 deg, mean +0.80 | sigma 1.32 deg, mean +0.47 |
| outbuf_iq, sigma of the rising delay of i and q | tt | 1.02 and 1.06 ps | 0.70 and 0.89 ps |
| outbuf_iq, delay from the tap | tt | 161.0 ps | 180.2 ps |
| qvco, 16 samples, i and q (iq_sigma_out, at most 1 deg) | tt | sigma 1.46 deg, mean +1.02, -1.20 to +3.18 deg | sigma 1.34 deg, mean +0.84, -1.37 to +3.37 deg |
| toggle_swing (at most 0.25 V) | tt, ss, ff | 0.06, 0.10, 0.05 V | 0.05, 0.10, 0.05 V |
| slope_regulation (at most 15 %) | tt, ss, ff | 5.5, 12.8, 11.9 % | 5.4, 12.8, 11.9 % |
| sequence_from_lag, sequence_from_lead (qvco_seq) | tt | 1 and 1 | 1 and 1 |
| Both buffers' power (outbuf_drive) | tt, ss, ff | 21.43, 18.86, 24.74 mW | 22.05, 19.46, 25.42 mW |
| Duty of ii at 0.65 V taps | tt, ss, ff | 0.510, 0.510, 0.523 | 0.504, 0.509, 0.499 |
| Rise and fall of ii | tt | 75.1 and 66.2 ps | 74.8 and 66.5 ps |

The qvco figures are from the extracted core and bank with the divider loads of the IP, on commits 973688b and 56c9810. The loop bench at tt on 56c9810 (extracted core and bank) read power 34.82 mW against 34.23 mW in the CI run of 971611b, within its 36 mW, and its other rows stayed met (lock_start 80.6 ps, lock 0.69 ps, agreement 8.4 %, transistor counts 32 and 32, correction_ok 1, loop share 1.07). It took 479 s of wall time with two decks at once on a loaded machine, against 488 to 535 s in the two CI runs. At ff it read lock_start 81.3 ps, lock 0.83 ps, agreement 5.6 %, transistor counts 32 and 32, correction_ok 1 and loop share 0.96, in 602 s on a lighter load, against 648 and 680 s in the CI runs. The model bench at ss on the same commit read jitter 0.284 ps, loop_bw 5.68 MHz, phase_margin 51.01 deg, cold_start 16.64 us and relock 318 ns, all met.

The planted fault on the input coupling still applies and still fails toggle_swing at ss (0.32 V). The sequence flops read correctly in outbuf_drive at tt, ss and ff, and `make sequence_corners` on commit 56c9810 gave seq_ok 1 after both starts at ss and at ff.

## Loop bench

The loop bench at tt and ff on 56c9810 read 14.8 and 19.5 CPU minutes of ngspice against 14.1 and 19.1 in the CI run, which is within the machine's scatter, so we compared the whole transistor run at tt directly. Its deck from that run was run again with each combination of core and buffer, two at a time on the same machine (`/usr/bin/time`, user seconds):

| Core | Buffer | CPU time (s) |
|---|---|---|
| before the shields | former | 264.6, 273.6 |
| with shields | former | 263.1 |
| before the shields | attempt | 274.3 |
| with shields | attempt | 278.0, 283.8 |

The time steps were the same within 0.6 %, but each step cost about 4 % more with the attempt's buffer, while the shields cost nothing measurable. The loop bench at ff has too little room under half its limit for 4 % of its transistor and fit runs, so the buffer was reverted.

## Device groups

We ran outbuf_iq with the kit's mismatch on one group of devices at a time, in both buffers, on seeds 1 to 8 (tt, schematic, former buffer, commit 8efa495). The chosen instances use a copy of the kit's nfet_01v8 or pfet_01v8 subcircuit with the mismatch switch fixed on, while the deck's own switch stays off, so only that group's devices have mismatch. In these runs resistors and capacitors have none. The decks and scripts are in `/work/runs/wt_iq2/groups`. Scratch decks must run with the bench's own `.spiceinit` (through SPICE_USERINIT_DIR), because without it the same nominal deck read 2.1 ps less delay from the tap and -0.03 in place of +0.03 deg.

| Devices with mismatch | Sigma at i and q (deg) | Mean (deg) | Sigma of the rising delay, i and q (ps) |
|---|---|---|---|
| every device (the deck's switch on) | 2.18 | +0.70 | 1.17, 1.20 |
| self-biased inverter nfets (xi1n_p, xi1n_n) | 1.61 | +0.73 | 0.95, 0.78 |
| second inverters (xi2) | 0.60 | +0.11 | 0.25, 0.31 |
| third inverters (xi3) | 0.50 | +0.01 | 0.31, 0.31 |
| bias mirrors and preamp tail (xbd, xbm1, xbnd, xpt, xbsw) | 0.47 | -0.06 | 0.26, 0.21 |
| preamp pair (xpa) | 0.34 | +0.10 | 0.17, 0.12 |
| drivers (xi4) | 0.18 | -0.11 | 0.13, 0.04 |
| self-biased inverter pfets (xi1p_p, xi1p_n) | 0.17 | -0.01 | 0.11, 0.12 |
| shared switches of the self-biased inverters (xsp, xsn) | 0.02 | +0.03 | 0.01, 0.01 |

The self-biased nfets alone give 55 % of the variance, and every sample with them alone has the sign of the sample with every device. Their eight samples also carry the whole mean of +0.7 deg, which is consistent with the mean being a property of these draws. The groups add up to 1.90 deg in quadrature against 2.18 deg, and the rest is in the devices outside these groups (CML stage, gain loop, flops), the passives and the interplay of the groups, which were not split further. Only the self-biased nfets are worth an attempt.

In scratch runs of the same eight seeds with every device mismatched, the nfets at 8/0.2 um read 2.00 deg with a duty of i of 0.492, and at 10/0.2 um 1.82 deg with a duty of 0.511 (0.511 for the former). At 12.5/0.25 um outbuf_drive missed toggle_swing at ss (0.32 V), as the fourth attempt's 16/0.3 um did, because the larger gate slows the self-bias node.

## What scaling the groups can give

The group figures above are variances that add in quadrature. With attempt 2's self-biased nfets (3.1 mV Vt sigma in place of 4.4 mV) that group falls to about 1.13 deg, and the groups with the unsplit rest (1.07 deg) give 1.86 deg against the 1.82 deg measured on the same seeds. In the qvco bench the buffers' part is 1.40 deg (1.54 deg at the outputs, 0.65 deg at the taps), which is 0.77 times the outbuf_iq figure. We use that ratio to carry outbuf_iq figures over to iq_sigma_out. For 1.0 deg at the outputs the buffers may add 0.76 deg, which is about 0.99 deg in outbuf_iq.

| Group without mismatch | outbuf_iq (deg) | iq_sigma_out, estimate (deg) |
|---|---|---|
| none (attempt 2) | 1.82 | 1.54 |
| self-biased nfets | 1.42 | 1.27 |
| second inverters | 1.72 | 1.47 |
| third inverters | 1.75 | 1.49 |
| bias mirrors and preamp tail | 1.76 | 1.50 |
| preamp pair | 1.79 | 1.52 |
| drivers | 1.81 | 1.53 |
| self-biased inverter pfets | 1.81 | 1.53 |
| all four of the CMOS chain groups (first four rows) | 1.09 | 1.06 |

No single group gets the row. The answer for the whole CMOS chain depends on the unsplit rest. If it is independent of the chain, a chain with no mismatch at all still leaves 1.06 deg, and area can't reach the row. If it is the interplay of the chain's groups and scales with them, the chain carries 92 % of the variance, and its variance must fall 4.2 times. That is W and L about twice (area four times) across the self-biased nfets, the second and third inverters and the bias mirrors, which is what attempt 3 does.

## Attempts

The qvco figures are 16 samples at tt on the extracted core and bank with schematic buffers and the divider loads of the IP. Attempt 2 sits on the divider trim of commit 8efa495, whose column is the reference for them (same seeds and the same draws at the tanks within 0.01 deg).

| Attempt | Change | iq_sigma_out | iq_error_out, range | Run and commit | Kept |
|---|---|---|---|---|---|
| reference, former trim | | 1.46 deg | -1.20 to +3.18 deg | 973688b | |
| 1 | self-biased nfet 20/0.3 um, its pfet 24/0.15 um, coupling 160 fF, self-bias 18 kohm | 1.34 deg | -1.37 to +3.37 deg | 56c9810 | no, loop bench CPU |
| reference, divider trim | | 1.61 deg | -2.77 to +2.18 deg | `/work/runs/wt_iq2/qvco_tt_16_div`, 8efa495 | |
| 2 | self-biased nfets 10/0.2 um (3.1 mV Vt sigma against 4.4 mV) | 1.54 deg | -2.77 to +2.19 deg | `/work/runs/wt_iq2/att2_qvco_tt_16`, fc6d2fc | yes |
| 3 | CMOS chain and bias mirrors at about four times the area (below) | 1.18 deg | -2.49 to +2.54 deg | `/work/runs/wt_iq3/att3_qvco_tt_16`, e486eea | no, toggle_swing at ss and the power row |
| 3, faster self-bias | the same with 4.2 kohm and 160 fF on the self-biased inputs | 2.59 deg | -3.87 to +4.35 deg | `/work/runs/wt_iq3/varF_qvco_tt_16`, copy of e486eea | no, iq_error_out and the power row |

Attempt 2 keeps the nfets' drive, so the duty and the toggle search stay where they were. Over the same 16 samples the buffers' part (outputs less taps) fell from 1.49 to 1.41 deg, and on outbuf_iq's eight seeds from 2.18 to 1.82 deg. Its other figures (schematic, `signoff sim`, one corner at a time, runs `/work/runs/wt_iq2/att2_*`):

| Figure | Corner | Reference | Attempt 2 |
|---|---|---|---|
| toggle_swing (at most 0.25 V) | tt, ss, ff | 0.06, 0.10, 0.05 V | 0.06, 0.08, 0.05 V |
| slope_regulation (at most 15 %) | tt, ss, ff | 5.5, 12.8, 11.9 % | 5.5, 12.8, 11.9 % |
| sequence_from_lag, sequence_from_lead (qvco_seq) | tt | 1 and 1 | 1 and 1 |
| Both buffers' power (outbuf_drive) | tt, ss, ff | 21.44, 18.86, 24.75 mW | 21.48, 18.92, 24.66 mW |
| Duty of ii at 0.65 V taps | tt, ss, ff | 0.510, 0.510, 0.523 | 0.509, 0.515, 0.507 |
| outbuf_iq, delay from the tap | tt | 161.0 ps | 166.5 ps |

The planted fault on the input coupling still applies and still fails toggle_swing at ss (0.32 V), on the reference and on attempt 2.

The runs of attempt 2 were made on a copy of commit 8efa495 with the same two devices changed, which is the circuit of commit fc6d2fc. The loop bench at ff, with two decks at once and one more deck of ours (qvco_seq, then outbuf_drive) running beside it for its first minutes (`/work/runs/wt_iq2/att2_loop_ff`, extracted core and bank), took 544 s of wall time and 17.5 CPU minutes, against 576 s for the design before it, and read lock_start 82.7 ps, lock 1.23 ps, agreement 4.9 %, transistor counts 32 and 32, correction_ok 1 and loop share 0.90, all met. At tt (`/work/runs/wt_iq2/att2_loop_tt`) it read power 34.76 mW, lock_start 81.0 ps, lock 0.76 ps, agreement 6.7 %, transistor counts 32 and 32, correction_ok 1 and loop share 0.88, all met, in 454 s of wall time and 14.6 CPU minutes.

## Attempt 3: the CMOS chain at four times the area

This change was made in commit e486eea and reverted. Every size is per side of each buffer.

| Devices | Attempt 2 | Attempt 3 |
|---|---|---|
| self-biased nfets (xi1n) | 10/0.2 um | 20/0.4 um |
| self-biased pfets (xi1p) | 16/0.15 um | 24/0.15 um |
| second inverters (xi2), pfet and nfet | 8/0.15 and 4/0.15 um | 24/0.15 and 16/0.3 um |
| third inverters (xi3), pfet and nfet | 10/0.15 and 4.5/0.15 um | 14/0.15 and 9/0.3 um |
| bias mirrors (xbd, xbm1, xbnd, xpt, xbsw) | 32/2, 32/2, 6/4, 80/1, 1/0.15 um | W and L twice |
| shared pfet switch (xsp) | 48/0.15 um | 72/0.15 um |
| coupling capacitor and self-bias resistor | 100 fF, 51 kohm | 250 fF, 11.5 kohm |

The pfets stay at 0.15 um. Our first netlist doubled W and L of every chain device, and with it the outputs did not toggle at tt (no edge on i in outbuf_iq). In this kit a 0.3 um pfet is much weaker for its W/L than a 0.15 um one, and a 0.3 um nfet stronger, so the second inverter's trip point fell from 0.84 to 0.73 V. Its output swung only from 0 to 0.68 V. The fix was to keep the pfets short and set each stage's widths by a DC sweep of its trip point (tt, scratch decks in `/work/runs/wt_iq3/trip`): 0.841, 0.846 and 0.850 V for the three stages against 0.839, 0.841 and 0.847 V before. The second inverter's pfet then gains three times its area and the third inverter's pfet 1.4 times, and every nfet four times with the kit's length term on top.

The extra gate area that switches at 4 GHz is 33 um² a buffer (about 0.27 pF), and the mirrors add 700 um² a buffer on static bias nodes.

| Figure | Corner | Attempt 2 | Attempt 3 | Run |
|---|---|---|---|---|
| outbuf_iq, 8 seeds, sigma at i | tt | 1.82 deg | 0.87 deg | `/work/runs/wt_iq3/iq` |
| outbuf_iq, 8 seeds, sigma of the rising delay of i and q | tt | 0.95 and 1.07 ps | 0.63 and 0.69 ps | `/work/runs/wt_iq3/iq` |
| outbuf_iq, delay from the tap | tt | 166.5 ps | 209.2 ps | `/work/runs/wt_iq3/iq` |
| qvco, 16 samples, iq_sigma_out | tt | 1.54 deg | 1.18 deg | `/work/runs/wt_iq3/att3_qvco_tt_16` |
| qvco, 16 samples, outputs less taps | tt | 1.41 deg | 0.90 deg | `/work/runs/wt_iq3/att3_qvco_tt_16` |
| qvco, 16 samples, iq_sigma at the taps | tt | 0.65 deg | 0.64 deg | `/work/runs/wt_iq3/att3_qvco_tt_16` |
| toggle_swing (at most 0.25 V) | tt | 0.06 V | 0.08 V | `/work/runs/wt_iq3/att3_drive_tt` |
| toggle_swing (at most 0.25 V) | ss | 0.08 V | none, fails | `/work/runs/wt_iq3/att3_drive_ss` |
| Both buffers' power (outbuf_drive) | tt, ss | 21.48, 18.92 mW | 25.37, 22.49 mW | `/work/runs/wt_iq3/att3_drive_*` |
| Duty of ii at 0.65 V taps | tt, ss | 0.509, 0.515 | 0.487, 0.483 | `/work/runs/wt_iq3/att3_drive_*` |
| Rise and fall of ii | tt | 75.9 and 67.2 ps | 75.0 and 65.3 ps | `/work/runs/wt_iq3/att3_drive_tt` |

The outbuf_iq figures are from the schematic buffers with the kit's mismatch on every device, seeds 1 to 8, as in the device groups above, and attempt 2's column is the same deck on the same seeds (`/work/runs/wt_iq2/groups`, variant n10l20). The qvco figures are from the extracted core and bank with schematic buffers and the divider loads of the IP. The outbuf_drive figures are from the schematic.

On outbuf_iq the sigma fell further than the analysis allowed if the unsplit rest were independent (1.09 deg), so most of the rest belongs to the chain. In the qvco bench the buffers' part fell from 1.41 to 0.90 deg, while the row needs 0.75 deg with these taps (0.67 deg). iq_sigma_out is still missed.

At ss the toggle search fails on its first step. With 0.40 V taps the duty of the four outputs is 0.26 to 0.30 with only 5 or 6 rises, because the self-bias node has not settled in that step, and the later steps read 0.55 to 0.61 while it is still drifting. We ran outbuf_drive at ss on copies of e486eea with the self-bias node made faster (runs in `/work/runs/wt_iq3`, schematic):

| Self-bias resistor | Coupling capacitor | Duty at 0.40 V | Duty at 0.32 V | Smallest toggling swing | Run |
|---|---|---|---|---|---|
| 11.5 kohm (attempt 3) | 250 fF | 0.26 to 0.30 | 0.55 to 0.57 | none | `att3_drive_ss` |
| 7.1 kohm | 250 fF | 0.36 to 0.40 | 0.52 to 0.53 | none | `varA_drive_ss` |
| 7.1 kohm, second inverter nfet 18/0.3 um | 250 fF | 0.29 to 0.32 | 0.46 to 0.47 | none | `varB_drive_ss` |
| 7.1 kohm | 160 fF | 0.43 to 0.45 | 0.50 to 0.51 | none | `varD_drive_ss` |
| 4.2 kohm | 250 fF | 0.445 to 0.460 | 0.50 to 0.51 | none | `varC_drive_ss` |
| 4.2 kohm | 160 fF | 0.466 to 0.475 | 0.50 | 0.06 V | `varF_drive_ss` |
| 2.7 kohm | 250 fF | 0.469 to 0.474 | 0.51 | 0.08 V | `varE_drive_ss` |

The self-bias node needs about 4 kohm or less, against 51 kohm in the product, before the first step passes at ss. The 4.2 kohm and 160 fF copy also passes at tt (0.10 V, buffers 25.28 mW, `varF_drive_tt`). On the qvco bench, however, it reads 2.59 deg for iq_sigma_out, and iq_error_out is missed with 5 of 16 samples outside 3 deg (-3.87 to +4.35 deg, `/work/runs/wt_iq3/varF_qvco_tt_16`, extracted core and bank). We did not look into why. No self-bias node was found that keeps toggle_swing at ss and keeps the attempt's I/Q figure.

The attempt adds 3.9 mW to both buffers at tt. The loop bench read 34.76 mW for the power row at tt with attempt 2 (limit 36 mW), so the attempt would miss that row by about 2.6 mW (estimate from outbuf_drive, the loop bench was not run). The loop bench was not run for its CPU either. The attempt adds no instance, but attempt 1, with about a third of this extra switching gate area, cost 4 % more CPU per time step, and this attempt can be expected to cost at least as much. The loop bench at ff has no room for that.

## Where this leaves the row

The buffer path's share is not met, and the row is out of reach with this buffer architecture. The IP carries attempt 2 and the divider trim of `qvco-iq-systematic.md`, and the qvco bench reads 1.54 deg for iq_sigma_out and -2.77 to +2.19 deg at the outputs, so iq_error_out is met (`/work/runs/wt_iq2/att2_qvco_tt_16`). The best recorded figure is attempt 3's 1.18 deg, which fails toggle_swing at ss and would miss the power row. With a self-bias node fast enough for the toggle search at ss the same buffer reads 2.59 deg. Attempt 1 read 1.34 deg on other draws but is out for the loop bench's CPU. Sixteen samples leave each sigma uncertain by about 18 %.

That iq_error_out is met rests on those 16 samples. In the CI run of 82c8dd6 they read -2.92 to +2.17 deg with iq_sigma_out at 1.50 deg, and with a sigma of that size other mismatch samples fall outside ±3 deg, so `signoff/pending` holds iq_error_out open beside iq_sigma_out.

Reaching 1.0 deg from attempt 3 needs the buffers' variance to fall by another third, which is about 1.5 times the area of attempt 3's chain again. Four times the area already costs 3.9 mW and the toggle search at ss, so area can't get there within the power row. Meeting the row needs a different buffer, for example a duty-cycle loop on the self-biased stage (below), shown first not to slow the loop bench.

## What is left

- The rising edge still carries about twice the falling edge's variance. Four times the area of the chain costs about 1.9 mW a buffer (attempt 3), which the power row can't take.
- A duty-cycle loop on the self-biased stage would take out the trip-point share of every stage, as noted in the fourth attempt.
- Under mismatch both benches read a mean near +0.5 to +0.8 deg at the outputs where the nominal run reads zero. Over 32 samples of outbuf_iq (former buffer) the mean was +0.82 deg (standard error 0.32 deg), with the rising delay of i 0.26 ps shorter and that of q 0.29 ps longer than without mismatch, and the falling delays unchanged. We ran the same 16 samples again with one thing changed at a time and compared each sample with itself. None of these moved the mean by more than 0.02 deg: both flops' seq_d tied low (-0.007 deg, former buffer), and with the attempt's buffer a separate enable resistor for each buffer (0.000), a separate sampler clock resistor for each sampler (0.000), the I taps started on a crest and the Q taps on a zero crossing in place of the reverse (+0.017), and the reading taken at 28 to 30 ns in place of 12 to 14 ns (+0.009). So it is not the flops, the shared enable or sampler clock, the start or the settling. With the two buffer instances swapped in the deck, so that each buffer takes the other's mismatch draw, the mean went from +0.47 to -0.48 deg. The mean therefore follows the draws and not the I or Q position, and we take it as a property of the fixed seeds rather than of the design. A check of the simulator's agauss over 64 seeds (two instances of 20 draws each) showed no bias between the first and the second instance.
