# Model against the settling run at ss and ff

## Seen

In the whole sign-off runs of ce28784 and 4f721b5 (schematic, loop bench), agreement_pct reads 14.2 % at tt, 50.4 % at ss and 22.2 % at ff, against at most 20 %. The settling run at ss starts 103.8 ps from lock and moves 13 to 20 ps a cycle in its first cycles. The model, started from the same error with the parameters that the same bench measured, moves 2 to 5 ps a cycle there. At ff the model lags the run by about two reference cycles.

## A wrong lead

The model printed its step at ss as -146.2 ps at cycle 0 and jumped by a VCO period at cycle 4. It reads its error within half a VCO period of the sampling instant, and the ss lock sits about 30 ps after that instant, so a step of 104 ps crossed the window. The loop itself did not slip. `phase_step` now unwraps the trajectory against the step, with a test on the bench's ss file (tests/cases/model/measured_ss.params). loopmeas already compared the two modulo a period, so agreement_pct did not move.

## Kvco at the lock point

The settling run's behavioural QVCO carries the Kvco that the fit measures in the whole top level (66.2 MHz/V at code 20 and ss). The model took Kvco from a three-point vctrl grid (0.40, 0.85 and 1.30 V) at one code, shifted to the others, so a band locked at 0.94 V got the 0.85 to 1.30 V average, 41.7 MHz/V at ss. The varactor's slope falls across the range: at the tuned code the block runs read 69.6, 66.5, 54.6 and 33.5 MHz/V between five points at ss, and 63.9, 59.8, 51.5 and 33.7 MHz/V at tt.

## Attempts

All on the schematic, each against the same settling runs of the loop bench.

| Attempt | tt | ss | ff |
|---|---|---|---|
| CI run of 4f721b5 (5 ps steps, 260 ns) | 14.2 % | 50.4 % | 22.2 % |
| fit and settling run at 10 ps steps (`loop-cpu.md`), `build/sim.loop.*` | 6.3 % (420 ns) | 42.2 % (420 ns) | 15.6 % (260 ns) |
| five-point vctrl grid in the block measurement, same runs | 6.4 % | 35.1 % | 9.1 % |

In the whole sign-off run of dd7a1c4, with all three, agreement read 6.5, 32.5 and 6.8 %. The second row changed the numerics of the runs rather than the model. The third is the model's own fix, and the block measurements now use five points (0.40, 0.625, 0.85, 1.075 and 1.30 V). It moves the model's rows too: at tt the band with the lowest Kvco now reads 33.2 MHz/V near the top of the range, so loop_bw falls from 5.97 to 3.29 MHz (at least 3); at ss the worst band is the fastest one and reads 5.78 MHz; at ff 6.55 MHz. The planted pump fault still reads 8.87 MHz at ff.

As a probe, and not as a fix, the ss detector table was scaled by 1.5, 2 and 3 with the three-point grid: agreement read 29.4, 21.9 and 30.4 %.

## First cycles at ss

At ss the settling run moves 19.4, 14.2 and 11.6 ps in its first three cycles, and the model 2.9, 5.4 and 6.6 ps. The run's first pulses lift vctrl by 90 to 110 mV on C2 within a nanosecond, more than the detector table's largest charge (45 fC at ss) gives. The CML drive of the detector bench matches the loop's at ss (0.15 V a side, 1.48 V common mode, read in a fit run), so the amplitude is not the cause. The hold nodes' state at the first samples and the pump's output against a moving vctrl are left to test.

## Two different loops

The settling run's behavioural QVCO drew nothing from vctrl, and its top level had no helper, so its vctrl carried about 0.21 pF against the C2 that the model's filter bench measures with the QVCO and helper on the node. The model also stepped on its own band nearest vmid, while the settling run tuned the fit's QVCO (at tt 71.2 MHz/V, above the model's highest band).

The settling top now carries the disabled helper, as the top level does, and a kit MIM capacitor for the QVCO's control input. `bench/behav/varactor_load.sp` measures that input at 1 GHz, as the filter bench reads C2, at the fit's code and lock voltage, and measures two kit MIM squares from which the bench sizes the capacitor at the corner. The model's step runs on the fit's straight tuning law (`--kvco` and `--vlock`). With the extracted core, the input reads 0.471 pF at tt (code 13, 0.813 V), 0.521 pF at ss (code 5, 0.748 V) and 0.355 pF at ff (code 25, 1.064 V), against a whole-node C2 of 0.668, 0.710 and 0.656 pF in the model's files (model bench runs in `/work/runs/wt_settle/model_CORNER`). At 1 MHz the same input reads about 20 % more than at 1 GHz (0.558 against 0.454 pF at tt, code 32, 0.85 V), and both the model and the settling run take the 1 GHz value. The settling top's own vctrl admittance was not measured, since an ac run of the behavioural top found no operating point.

## Output buffer at the start

This is the cause that the first cycles at ss left open. The settling run's errors are read at `i`, the output of the transistor buffer, whose delay was still settling when the first reference edge came at 10.1 ns. The behavioural QVCO's phase follows from vctrl alone, so the buffer's delay can be read against it. From 10 to 40 ns it rises from 158.5 to 167.9 ps at tt and falls from 219.9 to 198.3 ps at ss, and moves by less than 0.8 ps after 40 ns. At ss the run therefore read its first three cycles as 17.2, 13.0 and 12.0 ps, where the QVCO itself moved 3.7, 8.0 and 10.4 ps, close to the model's 3.3, 6.4 and 8.0 ps on the same start. The start error was read 22 ps high there. At tt the drift runs the other way, so the run seemed not to move at all in its first cycle. The transistor run met the same drift and now starts from the fit's slow nodes (`loop-transistor-buffer-drift.md`).

The settling run now holds its reference low until 50.1 ns and follows the first edge for 410 ns, so the run lasts 460 ns. That costs about 9 % more time points (46 633 against 42 633 at tt).

## Attempts after the drawn blocks

Attempts 4 and 5 ran the loop bench's fit and settling run alone from a scratch script on the model bench's parameter files (extracted QVCO core and bank, every other block from its schematic), in `/work/runs/wt_settle/scratch/CORNER_b`, `ss_a` and `CORNER_c`. Each line gives agreement_pct with the model on the fit's law, and in brackets on its own band nearest vmid.

| Attempt | tt | ss | ff |
|---|---|---|---|
| 4: varactor load and helper on vctrl, model on the fit's Kvco and lock voltage, first edge at 10.1 ns | 13.5 % (10.4 %) | 27.7 % (31.1 %) | not run |
| 5: as 4, first edge at 50.1 ns | 4.8 % (4.0 %) | 9.0 % (5.4 %) | 7.3 % (8.8 %) |

In attempt 5 start_error_ps reads 81.9, 80.1 and 80.9 ps and hold_ps 0.61, 0.56 and 0.78 ps at tt, ss and ff. At ss the model on the fit's law still runs a little ahead of the run, by up to 7.2 ps at the eighth edge, and undershoots to -8.3 ps where the run reaches -4.1 ps. A larger C2 in the model alone does not close that gap (0.77 and 0.90 pF move the eighth edge by 0.7 and 2.4 ps), so the rest more likely lies in the detector and pump against a moving vctrl than in the filter. It was not traced further.

The loop bench itself at cc1448a (extracted QVCO core and bank, `/work/runs/wt_settle/loop_CORNER`) reads agreement_pct 4.83 % at tt and 8.98 % at ss, start_error_ps 81.9 and 80.1 ps and hold_ps 0.61 and 0.56 ps, and its settling run takes 5.0 and 4.1 CPU minutes beside the transistor run. At ff the settling run printed 7.32 %, 80.9 ps and 0.78 ps after 5.7 minutes of transient analysis, but the bench then ran into its 25-minute limit while the transistor run was still searching for its operating point, so the ff rows have no figure in that run.

## Also seen

A late step of more than about 23 ps starts short in the model (-23.3 ps for any such step with the loop bench's tt file, -30 ps for a 40 ps step with tests/cases/model/measured_tt_27.params). The loop bench's starts are early at every corner, so its figures do not use this case. It stays as a listed miss in tests/model.
