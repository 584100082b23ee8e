# qvco bench: cost a sample

The qvco bench takes about 70 s of CPU a sample on a machine shared with other runs, against 1 minute a sample. We looked for a cheaper run that reads the same phase.

## Where the time goes

A nominal copy of the bench at tt with `rusage all` (schematic, no mismatch, machine load near 6) ran 5609 accepted time points for 27.7 ns, so every step sits at the 5 ps limit, with 4.2 Newton iterations a step. Device evaluation took 79 of the 106 s and the matrix factor 11 s. Fewer steps or fewer devices are the only levers left.

## Reading earlier

We ran two of signoff's mismatch samples at tt (seeds 7 and 14, present core) on to 36.7 ns and read the tank and output errors over five cycles from several start times.

| Seed | Start of the .ic | Tank, from 16 ns | from 20 ns | from 26 ns | from 35 ns | Outputs, from 16 ns | from 26 ns | from 35 ns |
|---|---|---|---|---|---|---|---|---|
| 14 | bench | -0.157 | -0.081 | 0.000 | +0.004 | +5.419 | +5.528 | +5.548 |
| 14 | settled levels | -0.113 | -0.050 | +0.036 | +0.006 | +5.408 | +5.594 | +5.620 |
| 14 | also PMOS gates and tail sources | -0.084 | -0.067 | -0.026 | -0.006 | +5.440 | +5.566 | +5.559 |
| 7 | settled levels | +0.086 | +0.016 | -0.024 | -0.045 | +4.519 | +4.414 | +4.380 |
| 7 | also PMOS gates and tail sources | +0.075 | +0.034 | -0.019 | -0.058 | +4.527 | +4.434 | +4.393 |

"Settled levels" holds the tanks and taps at 0.516 V and the buffers' vg at 1.40 V, their averages late in a nominal run of this core. The third start also holds the PMOS gates 10 mV above pgb, against the dip that the start of oscillation puts on them, and the tail sources at 1.198 V.

Both errors still drift by about 0.01 deg/ns at 20 ns whatever the start, so the drift is in the circuit's own slow nodes under mismatch (the PMOS gates recover through 28 kohm and 1.8 pF) and not in a poor start. Reading from 20 ns instead of 26 ns would save 22% of the steps and move the figures by up to 0.1 deg. The bench therefore still reads from 26 ns, which stays within 0.04 deg of the 35 ns reading at the tanks and 0.07 deg at the outputs. It now starts from the settled levels above, because the old start (0.514 V, 0.51 V and vg at 1.2 V) was that of the former core.

Removing the disabled pumps, or the buffers with the samplers, stopped ngspice with a segmentation fault before the first step, and would drop each block's load in any case.

## Steps of 10 ps

The loop bench's runs showed that trapezoidal steps of 10 ps slow a tank by about 21 MHz, against 5 MHz at 5 ps, and that both cores of the QVCO move alike. We ran the 16 samples at tt with 10 ps steps (`build/sim.qvco`, schematic) against the whole sign-off run of b186ad2 at 5 ps. The tanks' error moved by at most 0.06 deg (range -1.05 to +1.09 deg against -1.06 to +1.06 deg) and the outputs' by at most 0.31 deg (-3.72 to +7.49 deg against -3.79 to +7.41 deg, five samples outside 3 deg either way). The bench now steps at 10 ps. The 16 samples took 19.0 CPU minutes, eight at a time.
