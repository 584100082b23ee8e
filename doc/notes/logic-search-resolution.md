# Logic: search counts quantised to whole periods

Counting both edges of div_clk over a 256-cycle window still read 3.988 GHz (code 27 at tt) as 512, fast, so the search kept code 27 instead of code 26 at 4.003 GHz. Both snapshots are taken on a rising edge of div_clk after the synchroniser, so the count between them is always even and the falling-edge counter added nothing.

The fix samples div_clk's level in the clk domain at each request and adds it to the snapshot. A window's count is then 2 F + L_end - L_start, with F the rising edges between the two synchronised captures, and the resolution is half a period. The search at tt now ends on code 26.

Lock windows do not use the level. In lock div_clk's rising edge falls on the clk edge, so the level sample would flip between windows and spoil the exact count. They count rising edges only, which are exact there because the request is first taken on the falling edge.

At ff the search still ended one code high once (code 40 read fast on a coarse window at 3.9835 GHz). A coarse count of 127 or 128 is now read again on a fine window.

The ff cold start of the logic bench then ended on code 38 (4.0103 GHz at vmid) where 39 (3.9969 GHz) is nearer. A fine count is within one of its true value, which for code 39 is 511.6, so it read 511 or 512, and 511 was taken as slow. The threshold of 512 sits at 3.996 GHz on average, 2.8 MHz above the midpoint between the codes, and a single read is uncertain over 7.8 MHz around it.

A fine read of 511, the one value that can come from either side of the midpoint, now adds a second 256-cycle window and decides on the sum against 1023. The ff cold start ends on code 39. Over 17 band shifts through a step and 4 seeds at each corner, runs that ended on a neighbour of the nearest code had both codes within about 4 MHz of equally far, and the worst was 10 MHz from 4.000 GHz at vmid (model, nominal sets). The second window costs 2 us when it is taken, and the worst cold start of the model went from 16.3 to 17.8 us (ss).

With the `model` bench's files at the three corners (model, schematic), the search ended on a neighbour in 9 of 40 cold starts at tt (at most 3.64 MHz further from 4.000 GHz at vmid), 10 of 40 at ss (at most 9.77 MHz) and 14 of 40 at ff (at most 0.35 MHz). In that ss run the band step near 4.000 GHz is 18 MHz, which puts the ideal threshold at 3.991 GHz, 3 MHz below the summed read's average. Code 20 sat at 3.9958 GHz and read slow in some starts, so the search took code 19 at 4.0140 GHz. After the latest sampling pump and output buffer changes code 20 sits at 3.9964 GHz, just above the summed read's uncertain range (3.9922 to 3.9961 GHz), and the ss run gives 8 of 40, at most 2.07 MHz further. The margin is 0.3 MHz, so the 9.77 MHz case can come back with any small move of the bands. A fixed count cannot sit at half a band step for steps from 12.5 MHz (ff) to 18 MHz (ss). One count lower on the summed read (3.9 MHz) moves the same worst case to ff, and a finer read needs a 1024-cycle window, 4 us more, which the cold-start budget (ff at 17.4 us) does not have. The ctrl is unchanged.
