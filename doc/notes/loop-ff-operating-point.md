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

## Again with the fit at 10 ps

With the fit at 10 ps steps the ff lock voltage moved to 1.005 V, and the transistor run at ff (`build/sim.loop.ff`, schematic, code 46) again found no operating point: dynamic and true gmin stepping, source stepping and the transient operating point all failed, with the deep n-well diode `xdw_ip` named at the last. Scratch copies of that deck, run to 5.5 ns without the bench's `.spiceinit`, showed where it comes from. With every buffer node held, the operating point needed source stepping and converged in one copy and not in another whose lock voltage differed by 5 mV. Holding only the buffers' pair inputs (preamp, inverters, CML gates) also needed source stepping. Holding only their gain control, peak, mid-level and common-mode nodes, or no buffer node at all, converged in true gmin stepping.

The pair inputs are no longer held. Their operating point lies within 3 to 15 mV of the fit's means (1.285 against 1.296 V at the preamp, 1.485 against 1.500 V at the CML gates, at ff), and they settle within the 5 ns before the first reference edge. The fit no longer measures them. The bench's own run at ff then converged in true gmin stepping.

## Again with the drawn blocks extracted

With the QVCO core and the bank simulated from their merged extraction, the transistor run at ff (code 25, fitted lock at 1.064 V) again found no operating point: gmin stepping and source stepping both failed, and ngspice fell back to a transient operating point. The loop bench had not finished after its 25 minutes, in the whole run of 5e19e80 and in the CI run of 2866226, with the transistor run at more than 12 CPU minutes, against 6.5 in the CI run of dd7a1c4. Its settling run had finished (start error 77.5 ps, hold 0.87 ps, agreement 9.9 %). The cause is not found. The new nodes of the drawn core (the varactors' p-well vvb and the three gate taps) and about 1,000 parasitic capacitors are the changes since the last converged run. lock_start, lock, the transistor counts and the correction at ff stand open in `signoff/pending`.

## The pump off in the operating point

We ran the operating point of that ff deck (the bench's `transistor.sp` of the failing run, code 25, vlock 1.061 V) by hand with signoff's header and `.spiceinit`, each copy to 30 ps (`/work/runs/wt_transistor/free/ff`, scratch):

| Copy | Operating point |
|---|---|
| as the bench wrote it | gmin and source stepping failed, transient operating point |
| `gminsteps=40 srcsteps=40` | failed the same way |
| `itl1=400` | failed the same way |
| buffers' gain-control nodes not held | converged in source stepping |
| vlock 0.95 V | converged in source stepping |
| sampling pump disabled | converged in source stepping |
| sampling pump enabled 0.1 ns after the operating point, vlock 0.97, 1.02, 1.061 and 1.10 V | converged in source stepping, all four |

Small changes of the start with the pump on (the buffers' nodes free, vlock 0.95 V) converged too, so the failing start is a point on a knife edge, and more gmin or source steps or iterations did not move it off. The fit decks, whose pump is off, converged at every corner in every run we have. The transistor deck now enables the pump from a source that rises at 0.1 ns, so the operating point is solved with the pump off as in the fit, and the pump has 5 ns to settle before the first reference edge.

In the loop bench at ff with the drawn blocks extracted (`/work/runs/wt_transistor/loop20_ff`, code 25), the free-running start and the ten-cycle run both found their operating point in source stepping, and the bench ended in 9.2 minutes with every transistor row met (`loop-transistor-free-offset.md`). At tt and ss the operating point converges in true gmin stepping as before.
