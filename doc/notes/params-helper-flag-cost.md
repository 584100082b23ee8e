# Helper deck: flag copies cost more than the rest of the deck

## Seen

The helper deck of the `model` bench took 122.8 s of ngspice CPU time out of 353 s for the whole of `measure()` at tt (schematic, one run). It took about 9 s before two copies of the helper were added to find the flag thresholds. Run apart on the same netlist, the charge sweep took 11.2 s (2126 time points) and the two flag copies 42.8 s (3308 time points, 16011 iterations).

## Cause

Every time point loads every device in the deck, and the deck steps at the union of all copies' edges. Alone, the two flag copies spent 1.8 ms of load time an iteration against 0.8 ms for the charge sweep's one copy and bias block, at 32 time points a nanosecond against 24. In one deck the charge sweep's 88 ns paid for three copies, and the flag copies' 104 ns paid for the charge sweep's copy and bias block as well. Nothing points to a flop held near metastability: the flag copies took 4.8 iterations a time point, against 4.0 in the charge sweep.

The threshold read by the three-copy deck was also one grid step off. Run alone, the flag copies read 1.070 ns (up) and 1.030 ns (down) at tt with 50, 20 and 10 ps steps alike, while the three-copy deck read 1.110 and 1.070 ns. With 100 and 200 ps steps the reading moved by 40 to 80 ps, so the step stays at 50 ps.

## Fix

One copy of the helper, with the real bias block, now runs all three sweeps in turn: the charge sweep to 88 ns, the up flag sweep from 96 ns and the down flag sweep from 200 ns, each with the same 40 ps steps of timing error from 0.49 to 1.45 ns as before. Stacked pulse sources with a pulse count drive each input. The flag thresholds then come out at 1.072 and 1.028 ns at tt, which agrees with the copies run alone, and the pump figures at 366 uA up, 443 uA down and a 0.921 ns dead zone, against 371 uA, 446 uA and 0.919 ns from the three-copy deck. This lies inside the 1.6 % that the 50 ps step costs the charge sweep. The deck took 45.9 s of CPU time at tt.

The reader keeps its checks. A flag already set in the first read cycle, a flag never set, a flag that clears again, the other flag set, and a missing edge all stop `measure()`.

## Where the rest of the time goes

With the single copy, `measure()` took 298 s of ngspice CPU time at tt (standalone run on the cells of the `model` bench's tt run, two ngspice processes at a time). The largest runs were the detector (47.6 s), the helper (46.5 s), the unkicked and kicked ISF runs (27.9 and 27.1 s), the QVCO start (23.8 s) and the run with the real buffers (22.9 s). The other fourteen runs took 1 to 9 s each. At ss the QVCO start grows to 37 to 39 s and the detector to 55 to 60 s.

A shorter ISF pair was tried at tt: 14.5 ns in place of 24.5 ns, with the kicks 1.025 ns apart so that eleven kicks still walk across a cycle. It saved 25 s of CPU time but read an ISF rms of 0.642 against 0.561, so it was not taken.

CPU times on this machine move by up to 20 % between runs of the same deck while other simulations share it, so the figures here are single readings.
