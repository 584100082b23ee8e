# I output stuck high at ss inside the loop

The loop bench at ss stopped in its QVCO fit: the I output never crossed vdd/2 after the start. A longer run of the same fit deck (20 ns, code 32, vctrl 0.85 V) shows the reason. The QVCO oscillates with 0.76 V peak to peak on each tap and the CML stage follows (0.46 V peak to peak a side), but out_p sits at 1.71 V with 96 mV of ripple.

At ss the tap swing is 0.38 V a side, below the 0.45 V that the output buffer's CMOS path was checked at. Its self-biased inverters with the cross-coupled pair on out_p and out_n hold their state at this drive.

Not fixed yet. Either the CMOS path must toggle from 0.35 V a side at ss, or the QVCO must give more swing there. The lock rows at ss stay in `signoff/pending` until then.

With the present output buffer (differential preamp ahead of the self-biased inverters), the fit of the loop bench at ss does give I edges. It stops on a different fault instead, the taps that never cross after the start kick (`loop-output-stuck-tt.md`). No ss settling or transistor run has completed yet.

## Present leaves, with the buffer's bias switch fixed

The loop bench at ss (schematic, `build/loop2/sim.loop.ss`) picked code 20 from the bands and stopped in its first fit point (vctrl 0.85 V, window 11 to 14.7 ns). The I output toggles and the CML outputs cross, but:
- the I taps swing 0.46 V peak to peak around 0.29 V and `ti_p` never crosses `ti_n`, although the taps start at their running mean;
- `div4` has no rising edge after 11 ns, so the reference path would get no pulse and the loop can't close at ss.

Neither is fixed. The tap offset is the QVCO's, and the missing `div4` edge is the divider's or the I output's swing at 1.71 V and 125 C. The fit could read its edges on the tank instead of the taps, but without `div4` the ss runs would still stop.

## Cause of the tap offset

We reran the failing fit deck at ss with its waveforms saved (code 20, vctrl 0.85 V, schematic, commit 0e3fcda). From 3 ns on the I taps averaged 0.29 and 1.00 V, 0.7 V apart, while both I tank nodes sat at 0.65 V and the Q taps at 0.53 and 0.55 V. `i` swung only between 0.4 and 1.74 V, so the divider missed its edges.

The offset came from the deck's start, not from the QVCO. The fit pulled the I tank apart by 0.3 V with `.ic`. Each class-C PMOS gate is coupled to the far tank node through 1.8 pF and returns to `pgb` through 28 kohm, so the start left one gate 0.3 V above its running level and the other 0.3 V below, to recover with about 50 ns. Until then one PMOS carries much more DC current than the other, and that current flows through the tap resistors and the coil and holds the taps apart. At tt the larger swing still crossed, at ss it did not.

## Fix

The fit and transistor decks now start both tanks and both tap pairs at a common level and start the cores with a 10 mA, 40 ps charge kick across each pair of taps, Q 62.5 ps after I, as the QVCO's own benches do. At ss, code 20, the fit then reads 0.81 V peak to peak on the taps around 0.53 V and every edge: 4.0133 GHz at 0.852 V and 4.0230 GHz at 1.002 V (schematic, commit 8496ed7, `build/loopA/scratch/fitss`).
