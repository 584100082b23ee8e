# Loop decks fail on a time step in the deep n-well diode

The first runs of `bench/loop_fit.sp` at tt (code 32, vctrl 0.85 V) stopped with "Timestep too small" at exactly the stop time of the transient, once at 18.0 ns and once at 18.7 ns. Both times the step collapsed to 6e-24 s in the p-well to deep n-well diode of a coupled NMOS (`xdw_ip`, `xdw_in`). ngspice then marks the whole run aborted, so the runner rejects it although every measurement window had closed.

Every loop deck declares its transient 1 ns longer than it needs and pauses at the intended stop time with `stop when time > t_stop`. That only moved the failure away from the end of the run. A fit at ff with the QVCO given 40 ns failed the same way at 24.1 ns with the leaves of the first loop, and again with the present leaves at 40.1 ns (code 51, vctrl 0.85 V, schematic). Both are edges of the reference pulse, where ngspice cuts the step short.

## Cause

The kit's combined library gives this diode a series resistance of 900e-12 per unit area (`rs = {900*1e-12}`), where its ngspice library has 900. With our 256 um2 well that is 3.5 pohm, and ngspice gives the diode an internal node tied to the p-well by 2.8e11 S. The matrix then carries entries some fourteen decades apart at the body node, and Newton fails at the short steps after a breakpoint.

The "IKR too small - model effect disabled" message at every start is a separate and harmless warning. The kit sets `ikr = 0`, and ngspice drops the reverse knee.

The same ff run with a local copy of the diode whose only change was `rs = 0` (no internal node) ran through 40.7 ns. The run with the kit's diode, same deck and parameters, stopped at 40.1 ns in `xdw_ip`. The copy was a test only and is not used in the design.

## Not fixed

No kit device for this junction comes without the series resistance in the combined library, and the instance can only set area and perimeter, so the internal node stays. The same ff deck on ngspice's default solver (no `.options klu`) reached only 6.8 ns in 2.5 CPU minutes, about three times slower than KLU, and was stopped, so it is no way out within the bench's CPU budget. The fault is open. At tt the loop runs have not met it with the present leaves; at ff it stops any run that crosses a reference edge near 40 ns.

## Cost in every loop run

The internal node also slows the runs that do not fail. We ran the first 6 ns of the ss fit deck (code 20, vctrl 0.85 V, schematic, commit 0e3fcda) twice, once with the kit's diode and once with the local copy at `rs = 0`. Both took 5 ps steps, and nothing else differed.

| Diode | Time points | Newton iterations | Transient CPU |
|---|---|---|---|
| kit, `rs = 900e-12` | 1245 | 5094 | 41.4 s |
| copy, `rs = 0` | 1217 | 4106 | 31.7 s |

The diode costs about one Newton iteration in four at every time point and about a quarter of the CPU time of every whole-top-level run. The loop bench's time steps are not stalled at breakpoints; the step stays at its 5 ps limit almost everywhere (3022 points in 14.7 ns for the whole fit run).
