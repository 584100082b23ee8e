# Settling run still drifting at ff after 260 ns

With the fit and the settling run at 10 ps steps, the loop bench at ff (`build/sim.loop.ff`, schematic, code 46, 260 ns) read hold_ps = 2.43 ps, over the 2 ps of the lock row. The CI run of 4f721b5 had read 1.90 ps there with 5 ps steps. vctrl sat within 1.5 mV of the fitted lock voltage (1.007 against 1.009 V) over the last ten cycles, but the delay from the reference to `i` still rose by 0.2 ps a cycle.

## Cause

The loop had not settled. After the phase step the delay overshoots by about 4 ps near 130 ns and comes back with the filter's zero, R C1 = 10.9 kohm x 19.3 pF = 210 ns at ff. The last ten cycles of a 260 ns run sit on that tail at every corner (1.4 ps at tt, 0.5 ps at ss, 2.9 ps over fourteen cycles at ff).

## Fix

The settling run now lasts 420 ns. A scratch copy of the same ff deck, run by hand to 420 ns without signoff's `.spiceinit`, settled at 144.9 to 145.2 ps over its last ten cycles (0.3 ps), after the tail had peaked about 4 ps low near 130 ns. The bench's own runs at 420 ns read hold_ps 0.79 ps at tt, 0.65 ps at ss and 1.00 ps at ff (`build/sim.loop.tt`, `build/sim.loop.ss`, `build/sim.loop.ff3`). At 10 ps steps the longer run costs about 2 CPU minutes more a corner and runs beside the transistor run, which still sets the bench's wall time.
