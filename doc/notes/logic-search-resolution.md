# Logic: search counts quantised to whole periods

Counting both edges of div_clk over a 256-cycle window still read 3.988 GHz (code 27 at tt) as 512, fast, so the search kept code 27 instead of code 26 at 4.003 GHz. Both snapshots are taken on a rising edge of div_clk after the synchroniser, so the count between them is always even and the falling-edge counter added nothing.

The fix samples div_clk's level in the clk domain at each request and adds it to the snapshot. A window's count is then 2 F + L_end - L_start, with F the rising edges between the two synchronised captures, and the resolution is half a period. The search at tt now ends on code 26.

Lock windows do not use the level. In lock div_clk's rising edge falls on the clk edge, so the level sample would flip between windows and spoil the exact count. They count rising edges only, which are exact there because the request is first taken on the falling edge.

At ff the search still ended one code high once (code 40 read fast on a coarse window at 3.9835 GHz). A coarse count of 127 or 128 is now read again on a fine window.

The ff cold start of the logic bench then ended on code 38 (4.0103 GHz at vmid) where 39 (3.9969 GHz) is nearer. A fine count is within one of its true value, which for code 39 is 511.6, so it read 511 or 512, and 511 was taken as slow. The threshold of 512 sits at 3.996 GHz on average, 2.8 MHz above the midpoint between the codes, and a single read is uncertain over 7.8 MHz around it.

A fine read of 511, the one value that can come from either side of the midpoint, now adds a second 256-cycle window and decides on the sum against 1023. The ff cold start ends on code 39. Over 17 band shifts through a step and 4 seeds at each corner, runs that ended on a neighbour of the nearest code had both codes within about 4 MHz of equally far, and the worst was 10 MHz from 4.000 GHz at vmid (model, nominal sets). The second window costs 2 us when it is taken, and the worst cold start of the model went from 16.3 to 17.8 us (ss).

With the `model` bench's files at the three corners (model, schematic), the search ended on a neighbour in 9 of 40 cold starts at tt (at most 3.64 MHz further from 4.000 GHz at vmid), 10 of 40 at ss (at most 9.77 MHz) and 14 of 40 at ff (at most 0.35 MHz). In that ss run the band step near 4.000 GHz is 18 MHz, which puts the ideal threshold at 3.991 GHz, 3 MHz below the summed read's average. Code 20 sat at 3.9958 GHz and read slow in some starts, so the search took code 19 at 4.0140 GHz. After the latest sampling pump and output buffer changes code 20 sits at 3.9964 GHz, just above the summed read's uncertain range (3.9922 to 3.9961 GHz), and the ss run gives 8 of 40, at most 2.07 MHz further. The margin is 0.3 MHz, so the 9.77 MHz case can come back with any small move of the bands. A fixed count cannot sit at half a band step for steps from 12.5 MHz (ff) to 18 MHz (ss). One count lower on the summed read (3.9 MHz) moves the same worst case to ff, and a finer read needs a 1024-cycle window, 4 us more, which the cold-start budget (ff at 17.4 us) does not have. The ctrl is unchanged.

## Measured files of d92337e

On the `model` bench's files of the CI run of d92337e (QVCO core and bank extracted), the model's 40 cold starts ended on a neighbour of the nearest code in 0 of 40 at tt, 8 of 40 at ss (at most 1.77 MHz further from 4.000 GHz at vmid) and 1 of 40 at ff (1.64 MHz), with cold_start_us 16.85, 17.17 and 18.74 (run /work/runs/wt_logic/base, commit 200edc2). All eight at ss are one band shift, where code 5 sits 8.99 MHz above 4.000 GHz and code 6 7.23 MHz below. Code 6 reads slow against the threshold, which lies about 5.9 MHz below 4.000 GHz, while half of that band step is 8.1 MHz.

## Attempts

Each attempt ran the model's cold_start row (40 starts) and the relock row at 125 C on the CI run's files, and the logic bench (model, extracted QVCO core and bank, runs under /work/runs/wt_logic).

| # | Change | tt | ss | ff | cold_start_us (tt, ss, ff) | Run, commit | Kept |
|---|---|---|---|---|---|---|---|
| 1 | The codes tried at bits 1 and 0 are neighbours. When their reads lie on either side of 4.000 GHz, the one read nearer is taken | 0 of 40 | 4 of 40, 1.77 MHz | 1 of 40, 1.64 MHz | 16.85, 17.17, 18.74 | search_attempt1_pair, 8284738 | yes |
| 2 | As 1, and a straddle within one count of equally far is read on a second window | 0 of 40 | 4 of 40, 1.77 MHz | 1 of 40, 1.64 MHz | 19.41, 18.75, 20.29 | search_attempt2_reread, 3284ac5 | no, ff over 20 us |
| 3 | As 1, and both of the last two codes read on two fine windows (1024 counts) | 0 of 40 | 4 of 40, 1.77 MHz | 5 of 40, 3.70 MHz | 19.41, 18.75, 20.29 | search_attempt3_long, 3393e76 | no, ff over 20 us |

Relock at 125 C read 300, 292 and 254 ns with attempt 1, 300, 296 and 254 ns with attempt 2 and 302, 302 and 252 ns with attempt 3. The logic bench gave no new failure in any attempt.

Attempt 1 costs no time, because both codes are read in the search anyway. It halves the ss neighbours, and the comparison no longer depends on the band step. What is left are two codes within 1.8 MHz of equally far. Each read is within one count of its true value (3.9 MHz on a summed read, 7.8 MHz on a single one), so a difference of 1.8 MHz is decided by the start phase, and a second window (attempt 2) or longer reads of both codes (attempt 3) do not resolve it either. They only add 2 us to the slowest starts.

## Where this leaves the row

The row is out of reach within the cold-start budget. The best figures are attempt 1's: 0 of 40 at tt, 4 of 40 at ss (1.77 MHz further) and 1 of 40 at ff (1.64 MHz). Telling codes 1.8 MHz from equally far apart needs a count error under about 0.9 MHz, a window of some 18 us, or a finer timing of div_clk than the clk samples give.
