# qvco bench: settled start

The bench used to start from the operating point with a 2 mA kick into each tank and read five cycles from 30 ns. It cost about 1.9 CPU minutes a sample in signoff's run, and it was not settled when it read.

## What was seen

A scratch copy of seed 3 at tt with its waveforms saved (schematic, leaves of the outbuf commit before its power trim, ngspice's default start-up settings) showed:

- the tank amplitude settled within 2 ns of the kick;
- the tank common mode fell from 0.70 V at the operating point to 0.55 V in the first nanosecond and then crept down to 0.517 V at 35 ns;
- the buffers' gain control (vg) fell from 1.60 V to 1.20 V over 25 ns, and the preamp bias (vm) took as long to recover from the kick;
- the tank error moved from -1.64 deg at 2 ns to +1.83 deg at 30 ns and was still rising by about 0.01 deg/ns at 35 ns, while the frequency crept from 3.9925 to 3.998 GHz.

The slow part comes from bias nodes that the start moves away from their operating point and that recover through large resistors: the tank common mode, the coupled bodies (about 10 ns), and the buffers' gain loop and AC-coupled preamp inputs.

## Change

- The operating point is solved with `.ic` holding the tanks at 0.514 V, the taps at 0.51 V and both buffers' vg at 1.2 V, near their levels in oscillation at tt (vg ended between 1.20 and 1.53 V in the samples we looked at). The kick then only sets the amplitude and the sequence.
- The run stops at 27.7 ns and reads five whole cycles from 26 ns, with the step held to 5 ps (50 a cycle), since only crossing times are read.
- smp is made by devices (see "Sampler stops the qvco bench under mismatch").

From this start the scratch seed 3 read a tank error of 1.96 deg at 12 ns, 2.16 deg at 20 ns and 2.19 to 2.22 deg from 25 to 38 ns, at 4.0046 GHz from 4 ns on. Under signoff's settings, sample 3 settles more slowly, because its I buffer's vg ends at 1.53 V and not near the 1.2 V of the start. Its tank error read -10.74 deg at 20 ns, -10.94 deg at 26 ns and -11.09 deg at 36 ns, following vg. A first version that read from 20 ns was therefore moved to 26 ns.

The `.ic` values are those of tt. At another corner the run stays correct but starts further from its settled state.

## Accuracy and cost

We checked the read time on signoff's samples 1 and 3 at tt (schematic, signoff's start-up settings, leaves of the outbuf power trim and the QVCO before its gate-bias change), running the same deck on to 36.7 ns and reading five cycles from 35 ns. The 26 ns figures of sample 3 come from a waveform of the same run, with the same crossing rule.

| Sample | Read from | Tank (deg) | Taps (deg) | Outputs (deg) |
|---|---|---|---|---|
| 1 | 20 ns | -2.08 | -2.28 | -1.80 |
| 1 | 35 ns | -2.13 | -2.33 | -1.85 |
| 3 | 20 ns | -10.74 | -11.16 | -9.19 |
| 3 | 26 ns | -10.94 | | -9.37 |
| 3 | 36 ns | -11.09 | | -9.55 |
| 3 | 35 ns | -11.07 | -11.52 | -9.55 |

Sample 1 moves by 0.05 deg from 20 to 35 ns. Sample 3 moves by 0.15 deg at the tanks and 0.18 deg at the outputs from 26 to 36 ns, so reading from 26 ns keeps both within 0.2 deg of the longer run. The former bench (pulse clock, kick from the operating point, read from 30 ns) gives no comparison on these leaves, because it stops at 25 ns on sample 3.

## Results

signoff's 16 samples at tt all ran to the end (schematic, leaves of the QVCO gate-bias change and the outbuf power trim, read from 26 ns).

| Sample | iq_error_deg | iq_error_tap_deg | iq_error_out_deg | Frequency (GHz) |
|---|---|---|---|---|
| 1 | +1.76 | +1.84 | +3.38 | 3.9980 |
| 2 | -2.71 | -2.81 | -0.89 | 4.0008 |
| 3 | +5.72 | +5.66 | +8.19 | 3.9987 |
| 4 | +4.04 | +4.01 | +5.49 | 3.9987 |
| 5 | +0.19 | +0.16 | +2.08 | 3.9984 |
| 6 | -2.34 | -2.45 | -3.14 | 4.0004 |
| 7 | -2.17 | -2.07 | -0.41 | 3.9987 |
| 8 | -0.44 | -0.41 | +3.41 | 3.9984 |
| 9 | -0.89 | -1.26 | +2.06 | 3.9984 |
| 10 | +6.46 | +6.25 | +6.27 | 4.0002 |
| 11 | -2.80 | -2.91 | -3.33 | 3.9999 |
| 12 | -2.75 | -2.96 | -0.59 | 3.9999 |
| 13 | -5.93 | -5.83 | -10.66 | 3.9995 |
| 14 | -5.52 | -5.44 | -6.26 | 3.9975 |
| 15 | +1.40 | +1.40 | +5.71 | 4.0001 |
| 16 | -4.10 | -4.25 | -4.95 | 3.9996 |

| Figure | Range (deg) | Mean (deg) | Sigma (deg) | Outside 3 deg |
|---|---|---|---|---|
| iq_error_deg | -5.93 to +6.46 | -0.63 | 3.70 | 6 |
| iq_error_tap_deg | -5.83 to +6.25 | -0.69 | 3.69 | 6 |
| iq_error_out_deg | -10.66 to +8.19 | +0.40 | 5.15 | 11 |

Both rows stay open. The buffers add to the error (the outputs spread wider than the taps), which is a matter for the output buffer, not for this bench.

The run took 22.6 CPU minutes, 85 s a sample, on a machine with a load near 7 on its 8 cores. The same deck read from 20 ns took 74 s a sample under the same load and 36 s in a scratch copy on a quieter machine, so we expect about 45 s a sample from 26 ns on a quiet machine. The former bench took about 1.9 CPU minutes a sample in signoff's run.
