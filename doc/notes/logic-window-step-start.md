# Logic: cold start with a window step

## Seen

A cold start whose lock voltage lands outside the vctrl window takes a window step, so the helper acquires twice. We ran it in the model with the bands moved once the search ends, so that the sampling loop would settle 50 mV outside either edge on the searched code (`build/boxqlock_model --params FILE --outside-window 0.05`, eight start phases a side). On the `model` bench's files of the CI run of d92337e (QVCO core and bank extracted), with rtl/ctrl.sv as it stood before the attempts below:

| Corner | Settled (20 ps rule of cold_start_us) | Lock rises |
|---|---|---|
| tt | 16.69 to 25.71 us | 18.83 to 27.90 us |
| ss | 12.31 to 22.42 us | 14.44 to 24.62 us |
| ff | 16.50 to 28.96 us | 18.70 to 31.03 us |

Runs in /work/runs/wt_logic/base, commit 200edc2. The cold-start row allows 20 us. Its own 40 starts never take a window step, because the search leaves the lock voltage at least 73 mV inside the upper edge (doc/notes/loop-bandwidth-window.md). The logic bench keeps the case as start_above_window and start_below_window on each measured file (seed 1, lock within 20 us), and the tt case below the window and both ff cases were listed misses. The clk domain's reset synchroniser (doc/notes/ctrl-reset-release.md) moved the count windows by one or two clk edges against the reference, and the bench then read the locks at 20.95 and 19.15 us at tt (above and below), 20.82 and 23.42 us at ss and 24.14 and 26.44 us at ff (logic bench at tt, /work/runs/main_logic2/run2, commit 55b14df with the list updated), so the list now holds every case but the one below the window at tt. Which seed passes moves with that phase, and none of the six is far inside 20 us.

## Cause

The time goes in four parts, none of which the window step alone controls:

- The search ends 7.5 to 13.8 us after reset on these files, which leaves 6 us or more for everything after it.
- The first acquisition runs on a band whose lock voltage lies near one end of the varactor curve. The helper starts from a random div32 phase and drives vctrl to a rail while it pulls that phase in. On the side of the lock voltage that has only 3 to 4 MHz of tuning left (the flat top, or the bottom of the measured grid at 0.40 V), the phase comes in that much slower. In the worst start (ff, seed 3, below the window) vctrl sat at 0 V with dn_seen set for 9 us.
- The window is judged on the first exact lock window of the sampling step (1 us), because the helper's dead zone leaves vctrl up to 50 mV from the lock voltage.
- After the step, vctrl is preset to vmid (384 ns), the helper acquires again from a new random phase, and two exact windows (2 us) end the start.

## Attempts

Each attempt ran the moved-band starts above, the logic bench and the model's cold_start and relock rows on the same files (model, extracted QVCO core and bank). None met 20 us, and each was reverted.

| # | Change | tt | ss | ff | Run, commit | Other rows and cases |
|---|---|---|---|---|---|---|
| 1 | The code steps with the sampling loop kept closed, no helper and no preset | 13 of 16 starts never lock (FAIL, acquire) | 16 of 16 never lock | 6 of 16 never lock | window_attempt1_closed, 17c0b23 | 22 logic cases fail |
| 2 | The step goes straight to the helper with vctrl and div32's phase kept, and the window is judged at the helper's hand-over as well | 13.62 to 22.41 us (lock 15.72 to 24.65) | 11.85 to 19.38 (13.94 to 21.62) | 15.73 to 25.19 (17.88 to 27.28) | window_attempt2_helper, 2226c61 | window_high_edge_inside_measured_tt fails |
| 3 | A helper that holds vctrl outside the window on the side its flags push, for 12 flag windows (3 us), steps the code toward the window | 16.69 to 21.23 us (lock 18.83 to 23.53) | 12.31 to 21.78 (14.44 to 24.04) | 16.50 to 24.26 (18.70 to 26.53) | window_attempt3_pinned, e7dd688 | rail_steps_code (nominal tt) fails |

Run folders are under /work/runs/wt_logic. The cold-start row read 16.85, 17.17 and 18.74 us in every attempt, and the relock at 125 C 300, 292 and 254 ns, as before.

- Attempt 1. The sampling loop does not pull in a band step of 12.5 to 18 MHz. It sits 15 MHz off with vctrl near 1.1 V and slips cycles, and a lock window still reads exact there (15 VCO cycles a window), so the ctrl stepped the code a second time and lost the band.
- Attempt 2. Keeping the phase saves the second acquisition's phase pull-in, and judging at the hand-over saves one lock window, about 3 us at best. The helper's dead zone then steps a lock 5 mV inside the upper edge, which the window cases forbid.
- Attempt 3. This shortens the worst starts most (ff from 28.96 to 24.26 us), since it cuts the pinned pull-in. It also fires on a band 2.5 codes off at tt (nominal set), which falls 4.8 MHz short at the rail. The rail rule needs some 7 us to see two counts of slip there, so the code steps as a window step first and the rail case fails. With 8 flag windows (2 us) it failed the rail cases on the tt and ff files as well (run window_attempt3_pinned_8windows, not committed).

## Where this leaves the row

The ctrl as kept, with the search's comparison of its last two codes and the third exact window outside the window, gives the same figures as the table under Seen (run /work/runs/wt_logic/outside_final, commit c8bb021). The row is out of reach with the present helper and search. The best figure was 19.38 us at ss (attempt 2) and 21.23 and 24.26 us at tt and ff (attempt 3), all over 20 us at tt and ff. Meeting it needs the search and both acquisitions inside 20 us together. The first acquisition near a band end is limited by the few MHz of tuning left there, and a divider that starts in phase with ref_fll at each hand-over to the helper would remove most of it. The divider and the helper are outside the logic, and that change was not tried.
