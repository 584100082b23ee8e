# Bank bench: cost a corner

The bank bench took 5.3 CPU minutes at tt, 5.2 at ss and 6.0 at ff on the present core, against 6 minutes a corner, and about a minute more when the machine is full. A test deck with `rusage` gave 17 iterations for a point's operating point and about 860 time points with 3.2 iterations each for its 4.2 ns transient, so nearly all the time is in the transients, every step at the 5 ps limit.

## Shorter reading, rejected

Reading the eight periods from the third rising crossing instead of the fifth, with runs two periods shorter, moved the tt bands down by 24 MHz on average and by up to 77 MHz, and band_overlap read -3.89. The first cycles after the kick are not settled, so the reading stays at the fifth to thirteenth crossing.

## Stop from the code before

Each run of code 1 to 63 now stops 0.35 ns after fourteen periods of the code before it (at the same end of the control range), instead of at 4.2 ns for every code. A code is at most 26 MHz slower than the one before, and the thirteenth crossing falls within thirteen periods of the kick, so the margin is about one period. A run that ends before its crossings leaves no figure and the bench fails.

The 128 frequencies came out identical to the previous bench at tt, ss and ff (bank bench, schematic). The simulated time falls by 8% at tt, 4% at ss and 12% at ff, where the bands are fastest. The runs with the change took 6.2, 6.2 and 6.5 CPU minutes at tt, ss and ff on a machine with a load near 6.5, so every corner stays near its budget when the machine is busy.

| Corner | range_low (GHz) | range_high (GHz) | band_overlap | Lock code |
|---|---|---|---|---|
| tt | 3.563 | 4.595 | 0.588 | 31 |
| ss | 3.361 | 4.447 | 0.545 | 20 |
| ff | 3.786 | 4.752 | 0.651 | 46 |
