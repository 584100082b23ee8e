# outbuf_drive: bench time and the slope reading

outbuf_drive ran four transients a corner: 70 ns each at tap swings of 0.65, 0.45 and 0.9 V for the detector slope, and the 31 ns toggle search. It took 5.5 CPU minutes at tt. Its three corners ran for the rows, and the planted buffer fault reran the whole bench at three more, since a fault reruns the bench of its row.

## What sets the time

The toggle search reads the CMOS path alone. Its slowest bias nodes (the 51 kohm self bias and the preamp inputs) settle in about 5 ns, and the gain loop does not enter it. The slope runs wait for the gain loop instead, and that loop is slow at ss.

We stepped the taps through 0.45, 0.65 and 0.9 V in one scratch transient after the search (schematic, ideal 20 uA bias, 50 ns a step):

- At tt the slope at each swing settled within 0.2 % in 30 to 35 ns.
- At ss the slope at 0.45 V still fell by 0.3 % a ns 47 ns into its step, and at 0.9 V by 0.07 % a ns after 49 ns. The separate 70 ns runs are not settled at ss either.
- The Q buffer's slope at 0.9 V read 0.84 % below the I buffer's at tt, because its CMOS loads differ, so the second buffer can't carry a second swing in the same run.
- A 10 ps maximum step halved the CPU time but read the slope at 0.45 V 0.6 % low. ngspice can't change the maximum step during a run, and a breakpoint cuts the next step to a tenth, so fine steps can't be kept to the read windows.

## Change

The bench is split in two, with the same circuit:

- outbuf_drive runs the toggle search and then holds 0.65 V taps for 10 ns, where it reads the edges, the duty cycle, the supply current and the sequence flops. It also prints the bias inputs' operating point and the CML output resistance. It carries the toggle_swing row, so the planted fault reruns only this short bench.
- outbuf_slope carries slope_regulation. One transient ramps the taps to 0.45 V and then steps them to 0.65 and 0.9 V, so each later swing starts from a loop already near its state. 0.45 V is read at 65 ns as before, 0.65 V 39 ns and 0.9 V 49 ns after their steps.

Both take their bias and vref from the bias block (see `outbuf-bias-headroom.md`).

## The slope at 0.9 V depends on the run's history

outbuf_slope reads a larger spread at tt than the old separate runs (7.7 % against 4.6 %). We traced it with scratch runs at tt (schematic):

| Run | Slope at 0.45 V | At 0.65 V | At 0.9 V | Spread |
|---|---|---|---|---|
| Old separate runs (with the search's corner points in the swing source) | 0.2929 | 0.2988 | 0.2849 | 4.6 % |
| Separate runs, swing source without those points, bias block | 0.2912 | 0.3010 | 0.2776 | 7.8 % |
| outbuf_slope, bias block | 0.2912 | 0.3008 | 0.2775 | 7.7 % |
| outbuf_slope, ideal 20 uA and vref | 0.2911 | 0.3006 | 0.2775 | 7.7 % |
| Old 0.9 V run with the new bias diode | | | 0.2847 | |

The old deck built its swing source from the search's staircase, so every run had 18 corner points between 4 and 31 ns, all at the same value. Each corner point is a breakpoint, where ngspice drops to first order and cuts the step. The table rules out the bias block and the new bias diode, so we take the corner points as the cause by elimination. A run of the old deck without them alone was not made. The old 0.9 V run read vg at 1.076 V and outbuf_slope at 1.096 V, while the CML amplitude agreed within 0.1 % (0.3056 against 0.3054 V). At 0.9 V the peak hardly depends on vg, so the gain loop, which holds the peak, pins the zero-crossing slope only weakly, and a small disturbance early in the run is still there when it is read. In outbuf_slope vg was still rising by about 0.1 mV a ns at the read time.

The reading without spurious breakpoints is the one kept. At ff it is settled: a scratch copy of outbuf_slope at ff with the 0.9 V step held to 256 ns read 0.2615 V/rad at 155, 185, 215 and 255 ns, with vg constant at 1.202 V. The old 14.0 % at ff is therefore not a matter of settling. The old deck also fed the buffers an ideal vref, 0.400 V below vdd, where the bias block's sits 0.404 V below it at ff, and we have not separated the two causes at ff. At tt and ss the 0.9 V point was still moving at the read time, and a gain loop that regulates the slope rather than the peak would remove the sensitivity.

## Results

Runs with `signoff sim`, schematic, one ngspice process each. The machine was shared with other runs, which inflates CPU time by up to about half (the same outbuf_slope deck at tt took 3.6 and 5.3 CPU minutes in two runs).

| Corner | Old outbuf_drive | outbuf_drive | outbuf_slope | outbuf_drive with the planted fault |
|---|---|---|---|---|
| tt | 5.5 min | 1.3 min | 3.6 min | 1.7 min |
| ss | 5.7 min (whole sign-off run) | 1.3 min | 6.2 min | 2.0 min |
| ff | 5.7 min (whole sign-off run) | 2.1 min | 7.3 min | 2.4 min |

| Corner | toggle_swing, old | toggle_swing, new | slope_regulation, old | slope_regulation, new | Slope at 0.45, 0.65, 0.9 V (new) |
|---|---|---|---|---|---|
| tt | 0.06 V | 0.06 V | 4.6 % | 7.7 % | 0.291, 0.301, 0.278 V/rad |
| ss | 0.13 V | 0.13 V | 13.1 % | 10.3 % | 0.268, 0.291, 0.321 V/rad |
| ff | 0.05 V | 0.05 V | 14.0 % | 16.0 % | 0.313, 0.311, 0.261 V/rad |

The old figures at ss and ff are from the last whole sign-off run on a clean clone. slope_regulation now misses its 15 % at ff, where the slope at 0.9 V falls 16 % below the nominal one. outbuf_drive's other figures at 0.65 V taps are close to the old 65 ns reads: at tt the duty cycle is 0.508 (0.504 before), the edges 77.9 and 68.9 ps (77.7 and 69.0 ps) and both buffers 21.0 mW (20.9 mW, now with the bias block's 20.4 uA instead of 20 uA).

## Later change

outbuf_slope now drives the I buffer alone with steps of 70, 65 and 60 ns and reads each swing twice, and xrs is 2 kohm. The figures above are from the earlier deck and the 3 kohm xrs. See `outbuf-slope-ff.md` for both changes and the new figures.
