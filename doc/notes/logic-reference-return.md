# Logic: false lock when the reference comes back

## Seen

The logic bench's case `reference_removed` shows lock falling 0.2 us after the reference stops, and no bench case brought the reference back. A scratch program outside the benches repeated that case in the loop model around the Verilated ctrl and then restored the reference (source and logs in /work/runs/wt_sheet/scenarios, with rtl/ctrl.sv and the loop model as at d92337e), with gaps of 0.5, 10 and 100 us and seeds 1 to 3, on the nominal tt set and on the `model` bench's parameter files of the CI run of d92337e at tt, ss and ff.

In all 36 runs lock rose again 0.1 to 0.2 us after the reference returned, fell 1.0 to 1.1 us after the return, and rose for good 4.2 to 8.3 us after the return on the code that was locked before. For 0.8 to 1.0 us the lock output was high while the ctrl was about to judge the loop as unlocked.

## Cause

clk is made from the reference, so the ctrl stops in LOCKED with lock_q set. Only the div_clk watchdog dropped the lock output, and it released it as soon as the heartbeat from clk was back. The lock window that was running when the reference stopped was then judged after the return. Its count spans the gap, and the ctrl took it as a loss of lock. The helper step then threw vctrl to a rail on its first pulses, as after any loss of lock, and pulled in again. The sampling loop alone had already settled, to within 0.3 ps at tt 0.1 us after the return.

## Fix

The watchdog's loss of the heartbeat is now a sticky flag (ref_lost_q) in the div_clk domain. It gates the lock output and stays set after the heartbeat returns, until the clk domain has seen it through a two-flop synchroniser and answered with an acknowledge, which is synchronised back. The handshake is by level. A second loss that starts before it has ended falls in RESUME, where no window runs.

When the flag reaches the clk domain in LOCKED or in the sampling step, the ctrl clears lock_q, discards the running window as it does on standby, and enters RESUME with the sampling pump left on (it is turned off if RESUME then restarts the QVCO on a wrong sequence). Any decision that the stale window gave in the same cycle (a hand-over, a window step, a fail) is dropped. After ResumeWait and a seq_ok check the sampling step counts fresh lock windows, so lock rises only after two exact windows (three outside the vctrl window). If the sampling loop did not hold through the gap, those windows read off and the ordinary hand-over to the helper follows.

lock_q is cleared at the clk edge that raises the acknowledge, and the flag is cleared two div_clk edges after that edge at the earliest, so the lock output has no pulse in between.

The search and the helper step are not changed, and a gap in either is judged by their own windows as before. A scratch run on the nominal sets (seed 1, gaps of 0.5 and 10 us, /work/runs/wt_refret/scenarios/gap_in_steps.txt) shows a gap in the search ending in FAIL with cause clock, and a gap in the helper step locking 5.8 to 9.8 us after the return on the same code. The same run with the gap in the sampling step relocks at 2.3 us.

With vctrl forced 0.15 V off in a 2 us gap in lock and released before the return, the sampling loop pulled in alone and lock rose 2.29 to 2.32 us after the return on the nominal sets. A move of 0.45 V took 7.4 to 15.5 us, through the helper in five of six runs and on the neighbouring code in two (/work/runs/wt_refret/scenarios/gap_drift.txt). A gap shorter than the watchdog's 15 div_clk cycles (120 ns) does not set the flag, and the running lock window judges it.

## Result

The logic bench has the cases reference_return_0u5 and reference_return_100u on the nominal tt, ss and ff sets and on the measured files. Each locks, removes the reference for 0.5 or 100 us and restores it. The case polls lock every nanosecond and fails if lock is high before the resume wait and two lock windows (2.14 us), if fll_en rises, if the code changes, or if lock does not come within 4 us of the return.

| Set | Relock after the return | Code | vctrl before and after |
|---|---|---|---|
| nominal tt | 2.345 and 2.344 us | 26 kept | 0.792 V and 0.792 V |
| nominal ss | 2.345 and 2.344 us | 14 kept | 0.788 V and 0.788 V |
| nominal ff | 2.345 and 2.344 us | 39 kept | 0.910 V and 0.910 V |
| measured tt | 2.345 and 2.344 us | 13 kept | 0.763 V and 0.763 V |
| measured ss | 2.345 and 2.344 us | 5 kept | 0.777 V and 0.777 V |
| measured ff | 2.345 and 2.344 us | 25 kept | 0.933 V and 0.933 V |

The figures are from the model with the Verilated ctrl, logic bench at commit 20a081f (run /work/runs/wt_refret/logic_tt_final, `signoff sim` of the `logic` bench). With the ctrl before the fix the same twelve cases fail, with lock high 21 to 33 ns after the return (/work/runs/wt_refret/before).

The scratch program of the first section, run again on the fixed ctrl of commit 20a081f with the nominal tt, ss and ff sets and the measured files (/work/runs/wt_refret/scenarios, 54 runs, where the other scratch runs of this note also are), gives one rise of lock in every run and no fall. Lock rose 2.3 us after the return in 53 runs, on the code locked before. In one run (measured ss, seed 1, 0.5 us gap) it rose at 3.3 us, one lock window later, with the sampling pump on and the helper off throughout, so one of the first windows after RESUME did not read exact. The div32 phase against clk is new after the gap, as it is after standby. The same run polled every nanosecond instead of every 0.1 us relocks at 2.27 us, since the model's steps end at the poll times.

The model bench's cold_start and relock rows on the measured files are unchanged (`build/boxqlock_model --params tests/cases/logic/measured_CORNER.params`, before and after in /work/runs/wt_refret). The planted fault logic_no_running_count still applies and gives failures = 1.
