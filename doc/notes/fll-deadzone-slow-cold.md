# fll: dead zone collapsed at ss and -40 C

With a chain of three dlygate4sd3_1 cells, fll_deadzone gave a dead zone of 0.77 ns at tt and 0.36 ns at ss. A scratch copy of the same deck at ss, -40 C and 1.71 V gave only 0.09 ns on the down side, less than half a VCO period (0.125 ns), so the helper would have kept pumping against the sampling loop.

The dead zone is the chain delay less the detector's reset pulse. At ss and -40 C the reset pulse grows to 0.59 ns (flop clock-to-output, reset gates and reset-to-output), while the delay cells slow down less, so the difference shrinks.

We added a dlygate4sd2_1 to each chain. The same scratch deck at ss, -40 C now gives 0.41 ns (up) and 0.24 ns (down). At tt the blanking width grew to 1.31 ns, so a detector pulse of 1.5 ns still reaches the pump for 0.19 ns.
