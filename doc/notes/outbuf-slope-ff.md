# outbuf: detector slope at ff with 0.9 V taps

outbuf_slope at ff (schematic) read a slope spread of 16.0 %, above the specification's 15 %. The slopes at 0.45, 0.65 and 0.9 V taps were 0.313, 0.311 and 0.261 V/rad, while the CML amplitude rose from 0.300 to 0.317 and 0.333 V. The slope at 0.9 V was only 0.78 of the amplitude, so the output was no longer a sine but had sharpened crests.

## Cause

At 0.9 V taps the gain loop needs nearly the lowest gain, and at ff it held vg at 1.21 V. xdg then sits just above its threshold. A triode device driven symmetrically in strong inversion is close to linear, but near threshold it conducts mainly when one source swings low, that is at the crests. The degeneration falls at the crests, the gain rises there, and the peak detector sees a taller crest than the zero crossing carries.

It was not a matter of settling (the reading was constant from 155 to 255 ns, see `outbuf-bench-time.md`). Lowering xrs, which moves xdg further below threshold at 0.9 V, raised the slope there, as the table below shows. We did not probe the device currents.

## Fix

xrs is now 2 kohm, so the linear resistor carries most of the degeneration at large taps and xdg sits further below threshold, where its share is small. The top gain (xdg fully on, about 150 ohm) is unchanged.

Scratch runs of the I buffer alone (schematic, ramp to 0.45 V, steps of 40 ns):

| Corner | xrs | Slope at 0.45, 0.65, 0.9 V (V/rad) | Spread |
|---|---|---|---|
| ff | 3 kohm | 0.313, 0.311, 0.261 | 16.0 % |
| ff | 2 kohm | 0.314, 0.310, 0.272 | 12.0 % |
| ss | 3 kohm | 0.271, 0.291, 0.322 | 10.8 % |
| ss | 2 kohm | 0.273, 0.293, 0.331 | 13.0 % |
| tt | 2 kohm | 0.293, 0.300, 0.284 | 5.5 % |

The ss readings with 40 ns steps had not settled (the 0.65 V slope still moved by 5 % in the last 14 ns), which is one reason for the longer steps below.

The fix trades margin at ss for ff. At ss the 0.9 V slope is high for the opposite reason: the pair compresses and vg falls to about 0.84 V, where xdg is off and the loop has reached the end of its range. A smaller xrs would push ss past the limit, so 2 kohm is close to the best single value. A loop that regulates the slope rather than the peak would remove both effects.

## Bench

The Q buffer, its sampler and its disabled divider were removed from outbuf_slope. In scratch runs at ff the I buffer's slope at 0.65 and 0.9 V agreed within 0.001 % with and without them, and they took 62 % of the run time. The steps are now 70, 65 and 60 ns long, and each swing is read twice, 15 ns and 1 ns before its step ends. The bench prints the change between the two reads as settle_lo_pct, settle_mid_pct and settle_hi_pct.

Note that scratch decks must load `set ngbehavior=hsa` as signoff does. Without it the same deck read 0.271 V/rad at 0.65 V and ff instead of 0.311.

## Results

outbuf_slope with `signoff sim`, schematic, one ngspice process, on a machine shared with other runs (CPU time includes signoff's own start-up):

| Corner | Slope at 0.45, 0.65, 0.9 V (V/rad) | slope_regulation | Settling of the three reads | CPU |
|---|---|---|---|---|
| tt | 0.292, 0.301, 0.284 | 5.5 % | 0.10, 0.04, 0.06 % | 2.4 min |
| ss | 0.269, 0.290, 0.328 | 12.8 % | 0.86, 0.13, 0.68 % | 2.0 min |
| ff | 0.314, 0.310, 0.272 | 12.0 % | 0.001, 0.004, 0.0004 % | 2.8 min |

The ff run costs the most, as before, and is 0.3 CPU minutes above the 2.5 minutes we aimed for. We did not find out which part of the circuit sets the time step there.
