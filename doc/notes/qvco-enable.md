# QVCO: slow tail turn-on after enable

The first enable pulled the tail mirror gate (ibias) to vdd. In the qvco_start bench at ss the cores had not started 20 ns after en rose, and the whole QVCO drew 34 uA. A debug copy of that run showed ibias still at 1.53 V, because the bias block's 20 uA had to discharge the 3 pF of the two 340 um tail gates by about 0.6 V, which takes near 100 ns. That alone would break the 100 ns restart budget.

The mirror gate now stays biased, and en opens a 200 um PMOS switch in series with each tail drain. It costs about 30 mV of tail headroom, and the cores now see their tail current as soon as the switch gates fall.

With the switch in place, the next two qvco_start runs at ss stopped on a time step too small about 3 ns after enable. The taps rise by about 0.6 V as the tails turn on, and the coupling capacitors carried that step onto all four bodies, which reached 0.41 V of forward bias against a 14 ns bleed through 28 kohm. The body resistors to vbb are now 2 kohm. The next run at ss finished, with a peak forward bias of 0.33 V at that same instant.
