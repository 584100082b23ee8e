# Control logic

ctrl (rtl/ctrl.sv) runs on clk, the 62.5 MHz half of the reference, and counts div_clk (div32, 125 MHz in lock) in its own clock domain. After reset it starts the QVCO, searches the bank, hands the loop from the helper to the sampling pump, keeps the lock voltage inside a window on vctrl and then watches lock. Every output is a flop, except lock, which is the lock flop gated by a reference watchdog in the div_clk domain. Each domain leaves reset through its own two-flop release synchroniser, so rst_n may be released at any time against either clock.

## Sequence

| State | Code | Outputs | Leaves when |
|---|---|---|---|
| IDLE | 0 | all off | run enable set and no standby |
| START | 1 | vco_en, div_en, preset | StartWait (20 clk, 320 ns) has passed; seq_ok then decides |
| SEARCH | 2 | vco_en, div_en, preset | six decisions done |
| ACQUIRE, helper | 3 | vco_en, div_en, fll_en | the helper's flags stay clear for one lock window |
| ACQUIRE, sampling | 4 | vco_en, div_en, ss_en | two lock windows read exactly on target (three outside the window), or one with vctrl outside the window while a window step is left, or the reference's return |
| LOCKED | 5 | vco_en, div_en, ss_en, lock | loss of lock, standby, or the reference's return |
| STANDBY | 6 | all off, bank and vctrl kept | standby released |
| RESUME | 7 | vco_en, div_en (and ss_en after the reference's return) | ResumeWait (6 clk, 96 ns) has passed; seq_ok then decides |
| POWERDOWN | 8 | all off | standby released, then START |
| FAIL | 9 | vco_en, div_en, preset | start bit, standby or run enable |
| RESTART | 10 | div_en | RestartOff (8 clk), then START or RESUME again |
| WINDOW STEP | 11 | vco_en, div_en, preset | PresetWait (24 clk, 384 ns), then ACQUIRE with the helper |

START covers the bias, QVCO and buffer start when bias_en rises with it after reset. The reset_start bench has i toggling every tank cycle 174 to 226 ns after vco_en at tt, ss and ff and 330 ns at ss, -40 C and 1.71 V, within the first search window's start at 384 ns but about 10 ns after seq_ok is read at that crossing. RESUME covers the QVCO start alone, since the bias stays on in standby. A wrong sequence (seq_ok low) restarts the QVCO, and the third wrong start in a row ends in FAIL. The Q buffer's flop holds its state while the QVCO has not started, so a high seq_ok does not show that the QVCO runs.

The helper step and the sampling step swap fll_en and ss_en in the same clk cycle. The helper's flags are synchronised, collected over 32-reference-cycle flag windows and cleared with fll_clear at the end of each. The frequency counter runs back-to-back windows of the same length beside them, and their counts against 64 are summed over a run of flag windows into a slip of div_clk against the reference.

A helper at a rail flags one way while div_clk keeps slipping the same way, because the band cannot reach 4.000 GHz. On a pull-in the helper also flags one way for microseconds, but div_clk then moves against the flags, since that is how the phase error is removed. The rail rule uses both:

- A run is a sequence of flag windows with up_seen alone (or dn_seen alone). A window with both flags, a window with the other flag, or two flag-free windows in a row end it. A single flag-free window does not, because at a rail the phase error wraps once a div32 period and can pass the dead zone for one window.
- The run is a rail when it is at least four windows long and its slip is at least two counts (one div32 period) in the direction of the flags (up_seen with div_clk losing counts, dn_seen with div_clk gaining), or when it reaches 64 windows (16.4 us) whatever the slip.
- The code then steps one toward the rail (up_seen: a lower code), at most twice, and a third rail ends in FAIL with cause rail.

The acquire timer (1024 clk, 16.4 us) restarts at every flagged window, and three failed hand-overs from the sampling step back to the helper also end in FAIL. A helper count window without an answer adds nothing to the slip.

Standby from LOCKED drops ss_en and fll_en first and vco_en and div_en one clk cycle later. RESUME enables the sampling pump alone after the QVCO's wait and goes straight to the lock windows. Standby in any other state is a plain power-down that comes back through START.

The start bit restarts the ctrl from any state through START. When the QVCO is enabled and seq_ok is low, as in FAIL after three wrong sequences, it goes through RESTART first, so that START does not spend its wait on a QVCO known to be in the wrong sequence (doc/notes/logic-fail-start-bit.md).

## Lock-voltage window

At ss Kvco falls from about 65 to 26 MHz/V on the flat top of the varactor curve above about 1.1 V, and the loop bandwidth falls with it. The comparator block vctrl_window (ip/vctrl_window.spice) therefore tells the ctrl whether vctrl lies above or below a window, and the ctrl steps the band until the loop settles inside it.

| Edge | Design | tt | ss | ff |
|---|---|---|---|---|
| vctrl_high | vmid + 0.18 (vdd - vmid) | 1.018 V | 1.010 V | 1.041 V |
| vctrl_low | 0.60 vmid | 0.510 V | 0.516 V | 0.514 V |

The trip points are from the `vctrl_window` bench on the schematic with the bias block (commit 7a879f5, runs in /work/runs/wt_window/window_CORNER), on a 10 mV/us ramp. Each lies within 6 mV of the edge that the model uses, against the 20 mV by which the model widens the settling range (rows window_high_error and window_low_error). The comparator's mismatch was not simulated.

The edges come from a resistor string hung on vmid, which the bias block holds near 0.85 V at every corner. The comparator is on with vco_en and its inputs are synchronised like the helper's flags.

- The check is made in the sampling step on a lock window that reads exactly on target. The sampling loop then holds the lock voltage, while the helper's dead zone leaves vctrl up to some 50 mV from it.
- vctrl above the window steps the code one lower (a faster band), below it one higher. WINDOW STEP presets vctrl to vmid and the helper then pulls the new band in from there.
- At most two window steps are taken (WindowSteps). With none left, with code steps disabled (register 0 bit 3) or at code 0 or 63, the ctrl locks where the loop settled.
- The window is checked in the sampling step only, after the helper and after RESUME. A drift of vctrl out of the window in LOCKED does not drop lock.

A band step moves the lock voltage by 12.5 to 18 MHz over about 60 MHz/V, some 0.3 V, and the window spans about 30 MHz of every band at ss, so a step lands inside it.

## Frequency counter

The counter runs free on div_clk. Each window edge is a snapshot: a toggle of a request flop, taken on the falling edge of div_clk and then the rising edge, answered by a Gray-coded copy of the count and a toggle of an acknowledge that is synchronised back in two flops. The answer must arrive within four clk cycles (AckTimeout), otherwise the window is invalid. A request made while the last one is still unanswered is not issued and times out.

In lock every rising edge of div_clk coincides with a clk edge, which is why the request is first taken on the falling edge.

Lock windows are back to back and share their snapshots, so the sum of their counts has one count of error however many windows it spans. Their counts use rising edges only and are exact in lock.

Search windows add the level of div_clk sampled by clk at each request, which places the window's edges within half a div32 period. A count is then one edge, and a window of W reference cycles reads 2 W at 4.000 GHz.

| Window | Reference cycles | Counts at 4.000 GHz | MHz a count | Reads fast at |
|---|---|---|---|---|
| Coarse search (first four decisions) | 64 | 128 | 31.25 | 128 |
| Fine search (last two, and a coarse read of 127 or 128 again) | 256 | 512 | 7.8 | 512 |
| Fine search after a read of 511, two windows summed | 512 | 1024 | 3.9 | 1023 |
| Helper slip | 32 | 64 | 62.5 | (summed over a run) |
| Lock (register 4 = 16) | 128 | 256 | 15.6 | exactly 256 |

Too fast means a higher code. The midpoint between the two codes around 4.000 GHz lies half a band step below it, near 3.9933 GHz, where a fine window reads 511.15 on average. A count is within one of the true value, so a read of 512 or more is taken as fast and 510 or less as slow. A read of 511 can come from either side of the midpoint, so the window runs on for a second 256 cycles and the sum of both is compared with 1023 (fast at 3.9941 GHz on average). The codes tried for bits 1 and 0 are neighbours. When one reads fast and the other slow, they lie on either side of 4.000 GHz and the search takes the one whose read is nearer 512 (1024 on a summed read, a single read counted twice), so that the choice does not depend on the band step. A tie keeps the threshold's choice. The search then ends on the code nearest 4.000 GHz at vmid, or on its neighbour when the two are within about 2 MHz of equally far, where a read's count error decides. A result of code 0 or 63 is read again on a fine window and ends in FAIL when it is more than three counts (23 MHz) off 4.000 GHz. A search count that is not between half and one and a half times its window, or that has no answer, ends in FAIL with cause clock.

We chose the longer fine window over timing div_clk edges in clk cycles, because a period measured with 16 ns steps resolves less than a count of div_clk in the same time. The search takes 6 to 11 us in the model with the nominal sets and 7.5 to 13.8 us on the measured files of d92337e (four coarse windows, two fine ones, a fine re-read when a coarse count sits next to its target, and a second fine window after a read of 511).

## Lock and loss of lock

- LOCKED needs two consecutive lock windows exactly on target with the sampling loop alone, or three with vctrl outside the window. A window reads exact while fewer than 32 VCO cycles slip in it, and outside the window Kvco is low enough that the sampling loop may still be pulling in over the first two.
- A window off by more than the lock tolerance (register 5, in div32 periods) is a loss of lock and returns to the helper step.
- The running count of div_clk against the reference over all LOCKED windows must stay within the same tolerance, so a cycle slip every few windows also drops lock.
- A window with no answer is a loss of lock, so a stopped div_clk never reads as lock.
- clk stops with the reference. A watchdog in the div_clk domain then drops lock within 15 div_clk cycles (120 ns) and holds it low in a sticky flag until the clk domain has acknowledged the loss through synchronisers both ways.
- When the reference returns in LOCKED or in the sampling step, the ctrl clears lock_q as it acknowledges the flag and discards the running window, whose count spans the gap. The ctrl enters RESUME with the sampling pump left on, so lock rises again after two fresh exact windows on the same code, and the helper runs only if those windows read off. A gap shorter than the watchdog's timeout is judged by the running window (doc/notes/logic-reference-return.md).

## Registers

| Address | Name | Access | Reset | Bits |
|---|---|---|---|---|
| 0 | control | read/write | 0x0c | 0 start (self-clearing), 1 manual band, 2 run enable, 3 code steps allowed; read only: 4 vctrl_high, 5 vctrl_low (synchronised), 7:6 window steps taken |
| 1 | manual band | read/write | 0x20 | 5:0 code used when manual band is set |
| 2 | status | read | 0x00 | 3:0 state, 6:4 fail cause, 7 lock |
| 3 | last count | read | 0x00 | rising edges of div_clk in the last window, low 8 bits (0 when invalid) |
| 4 | lock window | read/write | 0x10 | window in units of 8 reference cycles, at least 4 |
| 5 | lock tolerance | read/write | 0x02 | div32 periods |
| 6 | search result | read | 0x00 | 5:0 code from the search, 7:6 rail steps taken in ACQUIRE |
| 7 | version | read | 0x10 | constant |

Fail causes are 1 search at code 0 or 63, 2 acquire timeout or hand-overs, 3 three wrong sequences, 4 no divider clock in the search, 5 a rail with no code step left.

## Verification

The `logic` bench (bench/logic/run_logic.sh) builds the loop model around the Verilated ctrl, runs 103 cases and then the Icarus reset test, with seed 1 for every case. 43 cases run on the model's nominal tt, ss and ff parameter sets. The start, search and window cases, the reference's return and the exits from FAIL run again on the files that the `model` bench measured at tt, ss and ff in the CI run of d92337e, with the QVCO core and bank extracted (tests/cases/logic). The results below are from the model with the nominal sets.

| Case | Result (logic bench, model) |
|---|---|
| Cold start, tt | lock at 18.7 us on code 26, the code nearest 4.000 GHz at vmid |
| Cold start, ss | lock at 14.8 us on code 14, the nearest |
| Cold start, ff | lock at 17.9 us on code 39, the nearest |
| Bands shifted by +1 GHz and by -1 GHz | FAIL with cause search at code 63 and at code 0, lock never high |
| Band read one count high, one count low | lock at 32.5 us on code 26 after two window steps from code 28, and at 22.5 us on code 25 after one rail step |
| Wrong sequence once, three times | lock; FAIL with cause sequence |
| div_clk stopped in lock, after RESUME; QVCO dead after RESUME | lock falls within 0.5 us, never rises |
| Standby in START, RESTART, SEARCH, both ACQUIRE steps, FAIL | power-down, lock again through START within 18.6 us of release |
| Standby from LOCKED, 20 us, RESUME | relock 2.3 us after release, code kept |
| Reference removed | lock falls within 0.2 us |
| Reference removed in lock for 0.5 us and for 100 us, then restored, tt, ss and ff | lock low until 2.34 us after the return, then lock on the code kept, helper off, vctrl unchanged to 1 mV |
| FAIL after three wrong sequences, left by the start bit, tt, ss and ff | lock 18.5, 17.0 and 15.9 us after the write |
| FAIL after three wrong sequences, left by clearing and setting the run enable, tt, ss and ff | IDLE with every output low, then lock 18.6, 14.7 and 14.3 us after the second write |
| vctrl at 1.30 V with the QVCO 10 MHz fast | lock falls 8.2 us later and stays low |
| Helper pull-in from +15 MHz and from -15 MHz | no rail step; the lock voltage leaves the window and one window step brings it to 0.784 and 0.797 V, lock 12.4 us and 10.1 us after ACQUIRE |
| Bands moved by 2.5 codes at ACQUIRE | one rail step and one window step, lock at 30.1 us on code 24 |
| Lock at 1.12 V and at 0.44 V on the searched code | one window step down and one up, lock 10.6 us and 15.4 us after ACQUIRE at 0.837 and 0.719 V |
| Lock 5 mV inside the upper edge | no step, lock 6.5 us after ACQUIRE at 1.016 V |
| Lock 5 mV outside the upper and the lower edge | one window step each, lock 12.1 us and 12.4 us after ACQUIRE at 0.744 and 0.785 V |
| Lock at 1.10 V with code steps disabled | no step, lock on the searched code above the window, register 0 shows vctrl_high |
| Registers, manual band | reset values, writes, lock in 4.7 us from a manual band |

A reference case fails on lock seen high (polled every nanosecond) before the resume wait and two lock windows have passed (2.14 us), on fll_en, on a code change, or without lock within 4 us of the return. A FAIL exit case asks for lock within the cold-start row's 20 us of the write, because both exits lead to a full cold start.

A cold start case passes when the code is the nearest or its neighbour is less than one fine count (7.8 MHz) further from 4.000 GHz at vmid, and when lock comes within 20 us. The off-nominal cases (a band read off, a rail) have 40 us, and the window cases 20 us from ACQUIRE. A window case passes when the code moved by the expected window steps, with no rail step, and lock holds with vctrl inside the window.

On the measured files the same cases give the results below (logic bench at commit c8bb021, run /work/runs/wt_logic/logic_final.log, model with extracted QVCO core and bank).

| Case | tt | ss | ff |
|---|---|---|---|
| Cold start | lock at 16.6 us on code 13, the nearest | 13.3 us on code 5, the nearest | 18.0 us on code 25, the nearest |
| Bands shifted by +1 GHz and by -1 GHz | FAIL with cause search at code 63 and at 0 | the same | the same |
| Band read one count high, one count low | lock at 24.8 us on code 14 and at 26.8 us on code 12 | 23.4 us on code 5 and 18.9 us on code 4 | 27.8 us on code 25 and 23.5 us on code 23 |
| Helper pull-in from +15 MHz and from -15 MHz | no rail step, lock 6.3 and 7.2 us after ACQUIRE | 4.0 and 7.0 us | 5.5 and 14.4 us |
| Bands moved by 2.5 codes at ACQUIRE | code 13 to 11, lock at 21.2 us | code 5 to 3, 34.5 us | code 25 to 23, 23.3 us |
| Lock at 1.12 V and at 0.44 V | one window step each, lock 8.8 and 10.8 us after ACQUIRE | 9.3 and 8.0 us | 12.6 and 14.7 us |
| Lock 5 mV inside the upper edge | no step, lock 4.7 us after ACQUIRE | 4.5 us | 6.0 us |
| Lock 5 mV outside the upper and the lower edge | one window step each, lock 7.2 and 10.6 us after ACQUIRE | 7.0 and 9.0 us | 8.5 and 11.4 us |
| Lock at 1.10 V with code steps disabled | no step, lock at 1.101 V | at 1.085 V | at 1.117 V |
| Bands moved after the search to 50 mV above the window | lock at 18.8 us on code 12 | 16.6 us on code 4 | 24.1 us on code 24, listed miss |
| Bands moved after the search to 50 mV below the window | lock at 23.5 us on code 14, listed miss | 18.9 us on code 6 | 26.4 us on code 26, listed miss |
| Reference removed for 0.5 us and for 100 us, then restored | lock 2.34 us after the return on code 13 | 2.34 us on code 5 | 2.34 us on code 25 |
| FAIL left by the start bit | lock 14.9 us after the write | 17.6 us | 16.2 us |
| FAIL left by the run enable | lock 16.8 us after the second write | 14.8 us | 16.9 us |

The last three rows come from the logic bench at commit 20a081f (run /work/runs/wt_refret/logic_tt_final), where every other row gave the same figures. The two rows before them ask for lock within the cold-start row's 20 us of reset after one window step (doc/notes/logic-window-step-start.md). A case that fails on the present design stays in the bench as a listed miss. It runs and prints as MISS and does not count in failures, and a listed case that passes counts as a failure, so that the list stays exact. The bench gives failures = 0 of cases = 103, with five listed misses after the clk domain's reset synchroniser (logic bench at tt, commit 55b14df plus the list, /work/runs/main_logic2/run2), and takes about 2.3 s of CPU time (8 s of wall time in `signoff sim` on a loaded machine, with the build).

The case with code steps disabled first failed on the tt file, since lock rose with the QVCO still 0.22 MHz off (doc/notes/logic-lock-outside-window.md). Lock outside the window now waits for a third exact window.

The helper pull-in cases were written for the rail rule alone and asked for no code step at all. A move of 15 MHz puts the lock voltage about 0.29 V from where the search left it, outside the window, so they now ask for no rail step and allow one window step that brings vctrl inside.

Beyond the bench, with the ctrl before the lock-voltage window, the rail rule was run in the model on 100 start phases at each corner with the bands moved by +15, -15 and 0 MHz at ACQUIRE. No run stepped the code. Moves of 25 MHz and more, where the band starts to run out of range, stepped it.

The reset test starts from unknown register contents and reports no unknown output after reset, with clocks idle or running, and in a read of every register. A copy of ctrl with the reset of fll_en_q removed gives reset_unknown_outputs = 1. The planted fault tests/faults/logic_no_running_count.patch makes the case with vctrl at 1.30 V fail (failures = 1).

Beyond the bench, `build/boxqlock_model --params FILE --outside-window V` runs eight cold starts on each side of the window with the bands moved after the search, and prints when each settles and when lock rises.

## Measured parameter files

The `model` bench at commit f6858d6, on the drawn QVCO core and bank extracted and with BENCH_JOBS=1 (runs /work/runs/wt_logic/model_CORNER), reads the start rows below. The block measurements match those of the CI run of d92337e, whose files are the logic bench's.

| Corner | cold_start_us | relock_ns at 125 C | Cold starts on a neighbour |
|---|---|---|---|
| tt | 16.85 | 300 | 0 of 40 |
| ss | 17.17 | 292 | 4 of 40, at most 1.77 MHz further (8 of 40 before the comparison of the last two codes) |
| ff | 18.74 | 254 | 1 of 40, 1.64 MHz further |

Earlier, the model was also run on the files that the `model` bench measured at tt, kept in tests/cases/model. Their flag thresholds come from a later run of the same helper deck at the same corner and temperature. The results below are from the model with rtl/ctrl.sv unchanged.

| File | cold_start_us | relock_ns | Cold starts on a neighbour |
|---|---|---|---|
| tt, 27 C | 15.48 | 260 | 8 of 40, at most 1.65 MHz further |
| tt, 27 C, older file, detector gain 3.3 times lower | 15.44 | 292 | 8 of 40, at most 1.48 MHz further |
| tt, 125 C | 17.04 | 1094 | 1 of 40, 6.23 MHz further |

At 125 C the sampling pump leaks about -2 nA into vctrl, and the helper settles where its pulses just replace that charge, some 16 aC a cycle. The flags are flops clocked by the gated pump drive, and on transistors they stay clear until the timing error is 0.1 to 0.2 ns past the dead zone, where a cycle pumps 2 to 40 fC. The helper's flags are therefore clear in that state and the hand-over comes as usual (see the note on the helper held by the leak). The model takes the thresholds from the parameter file, while the nominal sets keep the plan's rule of a flag for any pulse past the dead zone.

The 125 C relock misses 1000 ns in this older file, whose detector gain at 125 C is 2.3 uA/rad. The misses at 27 C are search reads inside one count of the fine threshold. A summed 512-cycle read is uncertain between 3.9922 and 3.9961 GHz, and the measured band steps (14.8 to 16.8 MHz) put the ideal threshold at 3.9916 to 3.9926 GHz, so a code within about 2 MHz of equally far can go either way. Halving that needs a 1024-cycle read, 4 us more, which the cold-start budget does not have.
