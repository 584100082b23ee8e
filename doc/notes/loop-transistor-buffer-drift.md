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

## Counting

`loopmeas` counted the I edges between one reference edge and the next, so an I edge that sits within a few ps of a reference edge counts in one cycle or the next as the buffer drifts. It now counts each cycle in a window that starts half a VCO period before the settled delay (taken modulo the period), so the expected edge lies half a period from either end of the window. A real slip still moves the count by one, since the phase then walks a whole period through the window. `tests/test_wave.cpp` checks an edge wandering 3 ps either side of the reference edge (32 in both orders), a missing and an extra edge (31 and 33) and a slip of a period each way.

## Start from the fit

The transistor run no longer starts from rest. The fit deck measures the means of the slow nodes over its window (tank and tap levels of both cores, and in both buffers the gain control, its peak, the common-mode sense, the preamp bias and inputs, the inverter inputs and the CML gates). The transistor run takes those of the fit point nearer the lock voltage as `.ic`, each pair at its common mean (`loop-ff-operating-point.md`), starts the cores with the fit's charge kick, and places its first reference edge 5 ns later. The sampler and its pump are on from the start with the reference held low. In the first such run at ss the pump came on with the first reference edge, and vctrl moved by only 1 to 3 mV a cycle for four cycles before the loop pulled.

## Results with the settled start

Schematic, errors against each corner's own settling run.

| Run | Corner | Error first (ps) | Error last (ps) | Counts | correction_ok |
|---|---|---|---|---|---|
| `build/loopA/sim.loop.ss.run1`, pump on at the first edge | ss | +41.2 | +24.9 | 32, 32 | 1 |
| `build/loopA/sim.loop.ss`, present bench | ss | +46.6 | -15.9 | 32, 32 | 1 |
| `build/loopA/sim.loop.tt` | tt | +50.7 | +7.7 | 32, 32 | 1 |
| `build/loopA/sim.loop.ff`, with the shunt | ff | +54.7 | -3.0 | 32, 32 | 1 |

At tt the delay fell on every cycle, from 213.0 to 170.0 ps against the settling run's 162.3 ps, with the pump pulling vctrl up by 45 mV at the first edge. The buffer's drift no longer hides the correction.
