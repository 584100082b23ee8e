# Transistor run off lock at tt with the present leaves

The transistor run pauses at ton (pumps off), reads the QVCO's period on the taps and its last I edge, places the first reference edge with `alter`, switches the pumps on and resumes. At tt with the present leaves (schematic) its ten cycles do not show a correction:

| Run | Start | Error first (ps) | Error last (ps) | Counts | correction_ok |
|---|---|---|---|---|---|
| `build/loop2/sim.loop.tt`, pause and resume | 14 ns, lock offset -15 ps | -3.4 | +29.3 | 32, 32 | 0 |
| `build/loop2/sim.loop.tt2`, two runs from the same start | 14 ns, lock offset +25 ps | +39.8 | +57.8 | 31, 33 | 0 |

In both runs the delay from the reference to `i` grew by 15, 11 and 9 ps in the first three cycles, then turned and came back at about 3 ps a cycle, with vctrl rising from 0.905 to 0.997 V. The 31 and 33 of the second run are one I edge crossing the reference edge by a few ps near the wrap of the period, not a slip of the loop.

## Cause

The loop holds the CML crossing at the sampler, and the errors are read at `i`. Between 10 and 40 ns the I buffer's CMOS path is still settling (its input bias `vm` and self-bias nodes recover with about 40 ns after the start), and its delay drifts by 1 to 2 ps a nanosecond. Over the same window `i` reads about 10 MHz below the taps (3.991 against 4.001 GHz between 11 and 14 ns). The loop can't remove that drift, and with ton at 14 ns it is the larger part of the error over ten cycles. The lock offset is now +25 ps, from the settled delay of the tt settling run against the fit's edges.

## A wrong turn

We first read vctrl from single samples of the written table (0.877 V at 6 ns against the 0.902 V that the pause measured) and took it for a transient that `resume` had started over. vctrl carries a large ripple at the VCO frequency, and the table's own average over 11 to 14 ns is 0.9022 V, equal to the measure. A small RC deck paused and resumed the same way continues correctly. For a while the transistor run was made as two ngspice runs from the same start (the second run of the table above); both runs were identical up to ton, and the pause-and-resume form is kept because it costs one pass less.

## Open

A later ton (the first loop used 16 ns) or reading the errors on the CML crossing would take the buffer's drift out of the figure. Neither was run.
