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

## Remaining cause, not found

At ss the settling run moves 19.4, 14.2 and 11.6 ps in its first three cycles, and the model 2.9, 5.4 and 6.6 ps. The run's first pulses lift vctrl by 90 to 110 mV on C2 within a nanosecond, more than the detector table's largest charge (45 fC at ss) gives. The CML drive of the detector bench matches the loop's at ss (0.15 V a side, 1.48 V common mode, read in a fit run), so the amplitude is not the cause. The hold nodes' state at the first samples and the pump's output against a moving vctrl are left to test.

## Also seen

A late step of more than about 23 ps starts short in the model (-23.3 ps for any such step with the loop bench's tt file, -30 ps for a 40 ps step with tests/cases/model/measured_tt_27.params). The loop bench's starts are early at every corner, so its figures do not use this case. It stays as a listed miss in tests/model.
