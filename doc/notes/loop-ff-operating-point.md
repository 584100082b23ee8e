# Transistor run without an operating point at ff

The first loop bench at ff that started the transistor run from the fit's slow nodes (`build/loopA/sim.loop.ff.run1`, schematic, code 46) stopped before its first time step:

```
Warning: singular matrix:  check node xtop.xobq.vm2
Warning: source stepping failed
Error: Transient op failed, timestep too small
```

Every whole-top-level deck needs ngspice's gmin stepping for its operating point, and the fits at the same corner found theirs. The transistor run held 36 nodes with `.ic`, among them both taps of each core and both inputs of each buffer's CML stage, preamp and inverters, each at its own mean from the fit. These means differ by 1 to 12 mV between the two sides of a pair (the Q taps at 0.487 and 0.499 V). Held apart on the high-gain pairs, that offset drives the pairs to their limits, and neither gmin nor source stepping nor the transient operating point converged.

## Fix

The bench now starts both sides of every pair at their common mean, as the fit does for the tanks and taps. Short scratch copies of the failing deck at ff (0.6 ns each) found the operating point with true gmin stepping both with every buffer node held this way and with the buffer inputs left free. The oscillation is started by the kick, which does not need an offset at the start.
