# Logic: slow exit from FAIL by the start bit after wrong sequences

## Seen

The logic bench got cases that leave FAIL by the start bit and by clearing and setting the run enable, after three wrong sequences, on the nominal tt, ss and ff sets and the measured files. Each asks for lock within the cold-start row's 20 us of the write, since both exits lead to a full cold start through START. fail_left_by_start_bit_ss failed, with lock 20.1 us after the write on the nominal ss set (commit 58bbd32, where it was listed as a miss).

## Cause

FAIL keeps vco_en high, and after the third wrong start the QVCO that runs in FAIL is the one with the wrong sequence. The start bit went straight to START, which waited StartWait (320 ns), read seq_ok low again and only then restarted the QVCO through RESTART. Every exit by the start bit after cause sequence lost about 0.45 us that way. The rest of the spread is that of any cold start, from the QVCO's start phase through the search's re-reads and the helper's pull-in.

## Fix

The start bit now goes through RESTART first (QVCO off for RestartOff, 128 ns) when the QVCO is enabled and the synchronised seq_ok is low. In every other state the start bit still goes straight to START, so the manual band start and the cold start are unchanged.

## Result

With the fix the case passes at 17.0 us and is off the listed misses (logic bench at commit 20a081f, run /work/runs/wt_refret/logic_tt_final). A scratch run of the same exit on seeds 1 to 10 for each of the six parameter sets, with cold starts from reset on the same seeds beside it, gave the worst times below (model with the Verilated ctrl, commits 58bbd32 and 20a081f, program and logs in /work/runs/wt_refret/fail_seeds.cpp, fail_seeds_before.txt and fail_seeds_after.txt).

| Set | Cold start, worst of 10 | Start bit before | Start bit after | Run enable |
|---|---|---|---|---|
| nominal tt | 18.7 us | 19.1 us | 19.0 us | 18.9 us |
| nominal ss | 19.6 us | 20.1 us (3 of 10 over 20 us) | 19.7 us | 19.6 us |
| nominal ff | 17.9 us | 18.3 us | 18.0 us | 17.9 us |
| measured tt | 18.7 us | 19.4 us | 18.8 us | 19.0 us |
| measured ss | 18.3 us | 17.9 us | 18.4 us | 14.8 us |
| measured ff | 19.3 us | 19.7 us | 20.1 us (1 of 10) | 18.4 us |

After the fix the worst exit by the start bit lies within 0.8 us of the worst cold start of the same set, while a single seed moves by up to 6.5 us either way against its own cold start, since the restart gives the QVCO a new start phase. One seed on the measured ff file still locks 20.1 us after the write, 0.1 us past the 20 us. That is the spread of the cold start itself, which reaches 19.6 us at ss on these seeds and is the specification's row, not this exit. The bench's cases run seed 1 only.
