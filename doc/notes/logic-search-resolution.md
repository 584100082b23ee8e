# Logic: search counts quantised to whole periods

Counting both edges of div_clk over a 256-cycle window still read 3.988 GHz (code 27 at tt) as 512, fast, so the search kept code 27 instead of code 26 at 4.003 GHz. Both snapshots are taken on a rising edge of div_clk after the synchroniser, so the count between them is always even and the falling-edge counter added nothing.

The fix samples div_clk's level in the clk domain at each request and adds it to the snapshot. A window's count is then 2 F + L_end - L_start, with F the rising edges between the two synchronised captures, and the resolution is half a period. The search at tt now ends on code 26.

Lock windows do not use the level. In lock div_clk's rising edge falls on the clk edge, so the level sample would flip between windows and spoil the exact count. They count rising edges only, which are exact there because the request is first taken on the falling edge.

At ff the search still ended one code high once (code 40 read fast on a coarse window at 3.9835 GHz). A coarse count of 127 or 128 is now read again on a fine window.
