# refpath: track window and sampling edge

The same scratch run of refpath_edges at tt had a track window of 0.39 ns and a falling edge of 36 ps (90 to 10 percent) on smp.
The window was short because the delay chain was one clkdlybuf4s50_1 and one clkdlybuf4s25_1, and the edge was slow because a nor2_1 drove the inv_4 and inv_8 pair.
We now use two clkdlybuf4s50_1 and an inv_2 for the chain, and a nor2_4, an inv_8 and an inv_16 for the edge.
refpath_edges at tt gives a window of 0.64 ns and a fall of 27 ps, with margin for ss.
