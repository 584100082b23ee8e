# CI budget on a clean clone

## Seen

A whole `.ci/run` of 55cfa4d on a clean clone with an empty HOME took 65.5 minutes and 372 CPU minutes on 8 cores and ended SIGNOFF FAIL, because the bank, model and loop benches ran past their limits. A run of the same commit here, with signoff at `-j 4` and two decks a bench, took 33.8 minutes for the top level alone, and the loop bench at ff ran into its 25 minutes while its transistor run was still in its transient operating point (`loop-ff-operating-point.md`). Its folder times show the benches that have no parallel runs of their own queued behind the three loop benches (qvco_seq 509 s, outbuf_slope up to 324 s a corner), and the same decks ran two to three times slower than on a quiet machine.

## Cause

- `make check` started the three configurations at once, and each `signoff run` took every core. The loop and model benches then ran three decks each on top, so up to about 24 ngspice processes shared the 8 cores.
- The loop bench ran the model bench's whole block measurement, noise and supply runs included, although its only use of the parameters is the model's phase step.
- The model bench's second run at each corner, at 125 C for the relock row alone, measured the noise as well.
- The loop bench at ff never found its operating point.

## Fix

- `make check` runs the drawn blocks' configurations first, one after the other on every core (about a minute), and then the top level with `SIGNOFF_JOBS` benches at once, three quarters of the cores and two at least, and `BENCH_JOBS` decks a bench in the loop and model benches, two by default.
- `tools/model_params.py` measures by scope. The loop bench's phase step takes the bands, the detector, the filter and the leakage, and the model bench's run at another temperature than the corner's own (signoff's folder CORNER_temp_T) leaves out the noise and the supply and bias sensitivities. The model reads a parameter file without its helper and start-up group or its noise group and refuses any analysis that needs the missing one. At tt the 125 C run's block measurements fell from 138 to 80 s of ngspice CPU time.
- The transistor run's operating point at ff converges with the pump enabled after it (`loop-ff-operating-point.md`).

## Result

The CI run of 971611b took 21.0 minutes of wall time and 115.8 CPU minutes on 8 cores and ended SIGNOFF OPEN, with only the logic flow's four rows open. Every bench finished within half of its limit, the loop bench at ff with the least room, 10.8 of its 25 minutes (`doc/bench_results.md`). On 2 cores `make check` runs two benches at once, and the same 115.8 CPU minutes would need about an hour of wall time, inside CI's 120; that was estimated, not run.
