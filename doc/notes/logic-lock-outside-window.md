# Logic: lock rising during a slow pull-in outside the window

## Seen

The logic bench's start, search and window cases were run on the parameter files that the `model` bench measured at tt, ss and ff in the CI run of d92337e (QVCO core and bank extracted, kept in tests/cases/logic). One case failed, window_without_code_steps_measured_tt. With code steps disabled and the bands moved after the search so that the loop settles at 1.10 V on code 13, lock rose at about 16.3 us with the QVCO some 0.4 MHz below N fref, and the bench's check read 0.22 MHz against its 0.1 MHz. The QVCO reached N fref about 0.2 us later and lock then held. The same case passed on the ss and ff files and on the nominal sets.

## Cause

The helper hands over once its flags stay clear for four flag windows. With the measured dead zone that happens with up to a few MHz left, and here it left 3.8 MHz at 1.20 V. At 1.10 V code 13 has 28 MHz/V (flat top of the varactor curve at tt), so the sampling loop took about 2 us to pull that in, slipping VCO cycles on the way. A lock window counts div32 edges and reads exactly on target while fewer than 32 VCO cycles slip in it, so two exact windows came before the loop had settled.

This only leads to lock outside the window, where the ctrl has no window step to take: code steps disabled, both window steps used, or code 0 or 63. Inside the window Kvco is at least 50 MHz/V in the three files, and no case that locks inside it showed the early lock.

## Fix

In the sampling step, a lock window that reads exact with vctrl outside the window (vctrl_high or vctrl_low) now asks for a third exact window before LOCKED, which costs 1 us on such a lock. With it the case passes and locks on code 13 at 1.101 V. The cold-start row is unchanged at 16.85, 17.17 and 18.74 us at tt, ss and ff, since no cold start of that row locks outside the window (model on the same files, run /work/runs/wt_logic/finding29_mend, commit 86b036e). The planted fault logic_no_running_count still applies and gives failures = 1.
