# qvco_start: band search read the kick as a rise

After the bias block's QVCO line got its own filtered leg, qvco_start at ss stopped in its band search with

```
Error: measure  per_search_0  trig(TARG) : out of interval
```

and gave no figure for startup_gain_ss or body_forward_bias (signoff sim on 9708457, extracted QVCO core and bank). The same bench with the old bias block passed, 2.494 at ss.

## Cause

The search runs each code for 4.4 ns and reads eight periods from the 8th to the 16th rising crossing of the tank voltage. That voltage is zero at the operating point and drifts by rounding residue until the 2 mA kick at 20 ps pushes it up. With the old block it had drifted to -1.5e-15 V, so the kick crossed zero upward and counted as the first rise. With the new block, whose operating point differs by 2 mV on the line, it sat at +8e-15 V, so no rise was counted there and every real rise came one count later. At ss code 31 runs near 3.62 GHz, and the 16th real rise falls just after the end of the run.

Scratch copies of the first search step at ss, with either bias block, gave the same tank waveform to within 0.01 V and the same period. Only the count differed (16 rises against 15).

## Fix

The search counts crossings from 0.1 ns, from the 7th to the 15th, so the kick is never counted and eight periods fit down to 3.6 GHz. On the scratch copies both blocks now read 2.2128 and 2.2126 ns for code 31, which is what the old block read with the kick counted.

qvco_start through signoff on 3473d7f (extracted QVCO core and bank) then read a small-signal loop gain of 2.94, 2.48 and 3.71 at the lowest band in use at tt, ss and ff (row startup_gain_ss, at least 2 at ss), and a body forward bias at 125 C of 0.189, 0.164 and 0.240 V (row body_forward_bias, at most 0.35 V). The search ended on code 20, 10 and 32, and tt gave the same figures as before the fix.
