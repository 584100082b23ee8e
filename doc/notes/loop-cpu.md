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

## Steps of 10 ps and an earlier start

The CI run of 4f721b5 still took 20.4, 18.2 and 20.0 minutes of wall time and 28.2, 25.3 and 30.7 CPU minutes at tt, ss and ff, and the loop benches set the end of the whole run. The transistor run alone was 16 minutes of wall time at tt (17762 time points for 87.5 ns, 4.7 Newton iterations a point, 883 s of transient).

We ran the first 26 ns of that tt transistor deck by hand (schematic, no other load, without signoff's `.spiceinit`) with different step limits:

| Step limit | Time points after the pause | Iterations | Transient CPU | QVCO before the pumps |
|---|---|---|---|---|
| 5 ps | 5259 | 27406 | 218 s | 4.0088 GHz |
| 10 ps | 2654 | 14881 | 121 s | 3.9933 GHz |
| 20 ps | 2527 (701 rejected) | 14351 | 114 s | 3.9722 GHz |
| 10 ps, `abstol=1e-10` | 2604 | 13350 | 107 s | 3.9933 GHz |
| 10 ps, the deep n-well diodes removed | 2545 | 11404 | 92 s | 3.9968 GHz |

Trapezoidal steps slow a tank by about (omega h)^2/12, 21 MHz at 10 ps and 5 MHz at 5 ps, which matches the 15.5 MHz between the first two rows. The fit and the transistor run now both step at 10 ps, so the transistor run starts at the lock voltage of its own numerics (0.89 V at tt against 0.67 V at 5 ps). 20 ps gains little and rejects a quarter of its steps. The diodes are the kit's and stay. `abstol` was left at its default at first and is now 1e-10 in the fit and the transistor run (below).

The settling run's behavioural QVCO integrates its phase, which trapezoidal steps follow without that error, so it steps at 10 ps too. The settling decks of the CI run of 4f721b5, run again by hand at 10 ps with signoff's `.spiceinit`, moved start_error_ps by 1.1, 0.6 and 0.5 ps and hold_ps by 0.06, 0.01 and 0.63 ps (ff lower) at tt, ss and ff, at a third of the CPU time. 
The fit needs only the bands, and the settling and transistor runs need only the fit. The bench now runs the fit as soon as the bands are measured and starts both runs at once; the rest of the block measurements follow beside them. The deck runner used to wait for its oldest run when all its places were taken, which would have held the block measurements behind the transistor run; it now waits for whichever run ends first (`tests/params/test_spicerun.py`).

## The whole run of b186ad2

With those changes the whole sign-off run on a clean clone took 33.4 minutes of wall time and 213.6 CPU minutes (spec 1680 s, faults 281 s). The loop bench took 23.0, 21.1 and 28.0 CPU minutes at tt, ss and ff, its transistor run 7.1, 6.4 and 9.4. The wall time did not fall, for two reasons:

- The loop benches started 8.5, 8.8 and 10.3 minutes into the run, after the bank, the 16 qvco samples, six model runs and the spur bench, which the specification's rows put ahead of them.
- The machine carried 12 to 18 runnable processes on its eight cores for most of the run (the model bench at three decks a run, six runs at once, beside three loop benches at three each). Under that load the ff bench needed 6 minutes from its start to its transistor run, and the transistor run got about 60 % of a core. The same decks cost 40 to 100 % more CPU time than on a quiet machine (the ff detector run 60 s against 43 s, a QVCO code 12.5 s against 6.4 s), which is most of the rise from 191 CPU minutes.

So the qvco bench now steps at 10 ps (`qvco-bench-cost.md`). We also tried two changes of scheduling in a whole run on a clean clone of 580c9e7, and took both out again:

- The model bench took its third deck only when the machine had an idle core, so it ran two decks at a time through the rows.
- The loop bench ran its bands, fit and transistor run at a niceness 5 below the rest of the run (CI runs as root).

The loop benches started 7.6, 8.7 and 9.2 minutes into that run, and the ff transistor run got nearly a whole core. But the four model runs that started 6.6 to 7.1 minutes in were starved by the loop benches' runs and stopped at about 10 minutes, the bench's limit, with no figure, and the settling runs at the normal niceness were still going 12 minutes after their start. We stopped that run by hand 22 minutes in. A run shorter than 30 minutes would need less work in total, not another order: the rows ahead of the loop bench (bank, 16 qvco samples, six model runs, spur) cost some 75 CPU minutes, so the loop benches can't start before about 9 minutes on eight cores, and the ff bench's own chain of bands, fit and transistor run takes 13 minutes on a quiet machine.

The fit and the transistor run also take `abstol=1e-10` (currents converged to 0.1 nA, voltages still to 1 uV), which took a tenth of the Newton iterations off the tt deck above with the QVCO's frequency unchanged to seven digits, and `.ci/run` builds the tools in parallel before `make check`.

## The whole run of dd7a1c4

The whole sign-off run on a clean clone of dd7a1c4 took 25.3 minutes of wall time and 171.1 CPU minutes on 8 cores (spec 1334 s, planted faults 155 s), within 30 and 180. The loop benches started 7.6, 7.8 and 8.3 minutes into the spec check, ran for 12.4, 11.7 and 14.0 minutes, and took 18.4, 17.3 and 20.9 CPU minutes at tt, ss and ff. At ff the block measurements took 5.6, the fit 3.9, the settling run 4.8 and the transistor run 6.5 CPU minutes, and the transistor run 8.2 minutes of wall time. The machine's speed moves these figures: the same decks ran 40 to 100 % slower in CPU time during the run of b186ad2, so the loop bench's 20 CPU minutes at ff is still missed by a little and stays open.

## With the drawn blocks extracted

The CI run of 2866226 on a clean clone, with the QVCO core and the bank from their merged extraction, the oxide bench, qvco_start at 125 C and the drawn blocks' own configurations added, took 39.5 minutes of wall time and 223.9 CPU minutes on 8 cores, against 30 and 180. The loop bench took 24.8 CPU minutes at tt and 23.1 at ss, and at ff it reached its 25-minute limit while its transistor run was still looking for an operating point (doc/notes/loop-ff-operating-point.md). The budget is open in `signoff/pending` as ci_budget.

## The free-running start

The transistor run now holds its reference low for 20 ns instead of 5 ns, and a run of the same deck up to 20 ns goes before it to correct vctrl (`loop-transistor-free-offset.md`). The loop bench with `BENCH_JOBS=3`, one corner at a time on the machine shared with other work (load about 5 on 8 cores), extracted core and bank:

| Corner | Run folder | Wall (min) | CPU (min) | Transistor runs, CPU (min) | Longest transistor run (min) |
|---|---|---|---|---|---|
| tt | `/work/runs/wt_transistor/loop20_tt` | 6.7 | 12.4 | 5.4 | 4.3 |
| ss | `/work/runs/wt_transistor/loop20_ss` | 6.1 | 10.9 | 4.9 | 3.8 |
| ff | `/work/runs/wt_transistor/loop20_ff` | 9.2 | 15.7 | 7.4 | 5.8 |

The wall time is the bands, the fit pair, the free-running start and the ten-cycle run in series. With the reference held low for 5 ns the same bench took 5.3, 4.7 and 6.8 minutes (`loop_tt`, `loop_ss`, `loop_ff`).
