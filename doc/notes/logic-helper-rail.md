# Logic: helper pull-in read as a rail

With a rail defined as a flag in each of four consecutive 32-cycle windows, no cold start at tt locked in the logic bench (nominal tt parameters of the model). The search left code 27 about 12 MHz below 4.000 GHz, the helper's first pulses from a random divider phase swung vctrl to 0 V, and the pull-in back to about 1.07 V kept up_seen set for five consecutive windows. ACQUIRE stepped the code, stepped it back, and ended in FAIL with cause rail.

The plan assumes that a settling helper stops within about 40 cycles. The model's helper keeps one flag for 130 to 260 cycles on an ordinary pull-in and rings once. We raised RailWindows to eight (2.05 us), which lets every cold start at tt and ss and the pull-in from -15 MHz lock without a code step.

The pull-in from +15 MHz still steps the code with eight windows, so that case stays a miss in the logic bench. The cause is the helper's pull-in time, not the count of windows, and it must be fixed in the helper's current and damping on the loop filter before the rail rule can go back to four windows.
