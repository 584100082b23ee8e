# Transistor run without an operating point at ff

The first loop bench at ff that started the transistor run from the fit's slow nodes (`build/loopA/sim.loop.ff.run1`, schematic, code 46) stopped before its first time step:

```
Warning: singular matrix:  check node xtop.xobq.vm2
Warning: source stepping failed
Error: Transient op failed, timestep too small
```

Every whole-top-level deck needs ngspice's gmin stepping for its operating point, and the fits at the same corner found theirs. The transistor run held 36 nodes with `.ic`, among them both taps of each core and both inputs of each buffer's CML stage, preamp and inverters, each at its own mean from the fit. These means differ by 1 to 12 mV between the two sides of a pair (the Q taps at 0.487 and 0.499 V). Held apart on the high-gain pairs, that offset drives the pairs to their limits, and neither gmin nor source stepping nor the transient operating point converged.

## Fix

Both sides of every pair now start at their common mean, as the fit does for the tanks and taps. Short scratch copies of the failing deck at ff (0.6 ns each) then found the operating point with true gmin stepping, but the bench's own run of the same deck, whose parameters differed only in the seventh digit, failed again (`build/loopA/sim.loop.ff.run2`). The operating point sits on a knife edge at ff.

We then left the class-C gates and the tails to the operating point (the gates' mean is `pgb` in any case, and the tails follow the pair within a fraction of a nanosecond), and gave the deck `rshunt=1e12`, a 1 Tohm resistor from every node to ground. A scratch copy without the gates and tails still failed in gmin and source stepping, and the same copy with the shunt converged in true gmin stepping. Each shunt carries at most 1.9 pA, under 13 nA over the whole top level's nodes, against about 18 mA of supply current.
