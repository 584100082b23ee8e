# qvco bench: time step failures at sampling edges

The qvco bench now drives smp with 125 MHz pulses through 200 ohm with 50 ps edges, and each sampler's hold nodes carry a disabled pump. In the run of 16 mismatch samples at tt (schematic), three samples stopped with "timestep too small" at a sampling edge:

| Sample | Time | Edge of smp | Node named by ngspice |
|---|---|---|---|
| 3 | 29 ns | falling | xpump_i.xpco2, source of the lvt pfet |
| 7 | 33 ns | rising | xbuf_q.xgtb, body diode of the gain loop tail |
| 9 | 33 ns | rising | xbuf_q.xcl_n, source of the clamp nfet |

The named node changes from sample to sample, and every failure sits on an edge of smp, so the node is where the solver gave up, not the cause. The cause has not been found. The bench keeps its sampling edges so that the failure stays visible, and the row reads these three samples as failed.
