# Loop bench CPU time

The loop bench must finish a corner inside its 25-minute limit on a slower CI machine, so we aim at 12 minutes of wall time and about 15 CPU minutes a corner. The last whole sign-off run took 22.3 minutes and 27.5 CPU minutes at tt (block measurements 5.1, fit 5.8 in three serial runs, settling run 4.5, transistor run 12.1 for 107 ns), and at ff the transistor run was still going when the bench reached 18.3 minutes.

## Where the time goes

Every run of the whole top level costs the same per simulated nanosecond. The steps stay at their 5 ps limit almost everywhere (about 205 time points a nanosecond, a few hundred shorter steps at the reference edges), so the time is real work and not a stall at breakpoints. About a quarter of it is the deep n-well diode's internal node (`loop-last-step.md`), which costs one Newton iteration in four. The block measurements are the model bench's own and were not changed here.

## What was cut

- Both fit points run at once, at vmid and at the lock voltage that the bands predict, on the code that the bands pick. A second pair runs only when the fitted lock voltage lies more than 0.3 V from vmid. At tt and ss the bands read the in-loop QVCO about one band low, and the fit now keeps that code with the lock near 0.65 V instead of spending a third run on the neighbour.
- The fit runs 11 ns instead of 14 ns (window 8 to 11.7 ns).
- The transistor run starts from the fit's slow nodes (`loop-transistor-buffer-drift.md`), so it needs 5 ns before its first reference edge instead of 14 ns, and it ends 1.5 ns after its eleventh reference edge. It simulates 86.5 ns instead of 107 ns.
- The settling run is unchanged at 260 ns. It runs beside the transistor run, so it costs CPU but no wall time. Stopping it once settled would save at most a sixth of it at tt and ss, whose errors settle by about 180 ns.
- `loopmeas` needs eleven reference edges for ten cycles, not twelve.

## Results

Schematic, one corner at a time, with up to seven other ngspice processes of other work on the machine's eight cores.

| Run | Corner | Block measurements | Fit | Settling run | Transistor run | CPU total (min) | Wall (min) |
|---|---|---|---|---|---|---|---|
| `build/loopA/sim.loop.ss.run1`, fit 14 ns, pumps on at the first edge | ss | 5.0 | 4.8 (two at once) | 4.1 | 10.0 (88.6 ns) | 23.9 | 15.9 |
| `build/loopA/sim.loop.tt` | tt | 5.9 | 4.2 (two at once) | 6.8 | 15.7 (86.5 ns) | 32.6 | 21.6 |
| `build/loopA/sim.loop.ss` (second run, present bench) | ss | 4.2 | 3.9 (two at once) | 6.5 | 11.8 (86.5 ns) | 26.4 | 16.2 |
| `build/loopA/sim.loop.ff`, with the shunt | ff | 6.5 | 5.6 (two at once) | 9.7 | 14.2 (86.5 ns) | 36.0 | 20.7 |

The wall time is the block measurements, one fit pair and the transistor run in series, since the settling run runs beside the transistor run. The ff transistor run took 17631 time points and 81213 Newton iterations (4.6 a point), and its settling run 52387 points and 208189 iterations. Neither target is met. The same 260 ns settling deck cost 4.1 CPU minutes at ss and 6.8 at tt, and the last whole sign-off run measured 4.5 at tt, so the machine's load moves every figure here by up to half. The transistor run alone (ten cycles of 8 ns on the whole top level) costs 10 to 16 CPU minutes, so 15 CPU minutes a corner can't be reached while the top level costs what it does. Removing the diode's internal node would take about a quarter off every whole-top-level run.
