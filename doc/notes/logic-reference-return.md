# Logic: false lock when the reference comes back

## Seen

The logic bench's case `reference_removed` shows lock falling 0.2 us after the reference stops, and no bench case brings the reference back. A scratch program outside the benches repeated that case in the loop model around the Verilated ctrl and then restored the reference (source and logs in /work/runs/wt_sheet/scenarios, with rtl/ctrl.sv and the loop model as at d92337e), with gaps of 0.5, 10 and 100 us and seeds 1 to 3, on the nominal tt set and on the `model` bench's parameter files of the CI run of d92337e at tt, ss and ff.

In all 36 runs lock rose again 0.1 to 0.2 us after the reference returned, fell 1.0 to 1.1 us after the return, and rose for good 4.2 to 8.3 us after the return on the code that was locked before. For 0.8 to 1.0 us the lock output was high while the ctrl was about to judge the loop as unlocked.

## Cause

clk is made from the reference, so the ctrl stops in LOCKED with lock_q set. Only the div_clk watchdog drops the lock output, and it releases it as soon as the heartbeat from clk is back. The lock window that was running when the reference stopped is judged after the return, its count spans the gap, and the ctrl takes it as a loss of lock. The helper step then throws vctrl to a rail on its first pulses, as after any loss of lock, and pulls in again. The sampling loop alone had already settled, to within 0.3 ps at tt 0.1 us after the return.

## Fix

Not made yet, since the fix belongs to the control logic. We propose that the watchdog's loss of the heartbeat be carried into the clk domain as a sticky flag that clears lock_q and discards the running window, as a window that overlaps standby is discarded, so that lock stays low until two exact lock windows have been counted after the return. The logic bench should get a case with the reference removed and restored that fails on any lock pulse before those two windows. Until then the datasheet states the behaviour as the runs show it.
