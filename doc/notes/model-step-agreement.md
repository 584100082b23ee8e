# Model against the settling run at ss and ff

## Seen

In the whole sign-off runs of ce28784 and 4f721b5 (schematic, loop bench), agreement_pct reads 14.2 % at tt, 50.4 % at ss and 22.2 % at ff, against at most 20 %. The settling run at ss starts 103.8 ps from lock and moves 13 to 20 ps a cycle in its first cycles. The model, started from the same error with the parameters that the same bench measured, moves 2 to 5 ps a cycle there. At ff the model lags the run by about two reference cycles.

## A wrong lead

The model printed its step at ss as -146.2 ps at cycle 0 and jumped by a VCO period at cycle 4. It reads its error within half a VCO period of the sampling instant, and the ss lock sits about 30 ps after that instant, so a step of 104 ps crossed the window. The loop itself did not slip. `phase_step` now unwraps the trajectory against the step, with a test on the bench's ss file (tests/cases/model/measured_ss.params). loopmeas already compared the two modulo a period, so agreement_pct did not move.

## Likely cause, not confirmed

The settling run's behavioural QVCO carries the Kvco that the fit measures in the whole top level (66.2 MHz/V at code 20 and ss, lock at 0.63 V). The model takes Kvco from its band table, a three-point vctrl grid at one code shifted to the others, and the in-loop QVCO reads 10 to 17 MHz above those bands, so the model locks at another code or voltage with another slope. A model step at the fitted code and lock voltage, or a finer vctrl grid in the block measurement, would test this. Neither was run.

## Also seen

A late step of more than about 23 ps starts short in the model (-23.3 ps for any such step with the loop bench's tt file, -30 ps for a 40 ps step with tests/cases/model/measured_tt_27.params). The loop bench's starts are early at every corner, so its figures do not use this case. It stays as a listed miss in tests/model.
