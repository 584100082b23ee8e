# Loop bench CPU time

The loop bench took 28 to 31 CPU minutes a corner on the present leaves (fit 6.4, settling run 8.8, transistor run 15.4, block measurements 3.7), against a target of 20. Three corners of it fill half of the whole run's 180.

## What was cut

- The settling run is 260 ns instead of 400 ns. The lock transient settles in about 150 ns, and `hold_ps` and the settled delay need the last eleven reference edges after that.
- The fit picks its first code from the block measurement of the bands, scaled by its own reading after the first run, and puts its second point at the lock voltage that the bands' Kvco predicts. It needs two whole-top-level runs when the bands pick the right code and three when the loop's QVCO sits a code away, as it did at tt.
- The QVCO gets 14 ns before the fit's window closes and the pumps come on, down from 16 ns.
- The time step stays at 5 ps (50 steps a VCO cycle) in every run where a phase or a frequency is read.

## Where it stands

| Run | Block measurements | Fit | Settling run | Transistor run | Total (min) |
|---|---|---|---|---|---|
| `build/loop2/sim.loop.tt`, pause and resume | 3.6 | 6.7 (three runs) | 5.4 | 12.3 | 28.0 |
| `build/loop2/sim.loop.tt2`, transistor run in two passes | 4.7 | 6.0 (three runs) | 4.9 | 14.9 | 30.4 |

The committed bench is the pause-and-resume form of the first row. The target of 20 CPU minutes a corner is not met.

The transistor run costs about 0.13 CPU minutes per simulated nanosecond and needs ton plus twelve reference edges (about 107 ns). Ten cycles on the whole top level at 50 steps a VCO cycle can't fit in 20 minutes with the rest of the bench. The next cuts would be a fit of two runs in every case (Kvco from the bands when the code changes) and a shorter first pass of the transistor run.
