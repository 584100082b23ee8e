# Whole transistor loop slipped against the fit

In the second run of the loop bench (the whole transistor loop for ten reference cycles), the delay from each reference edge to the next I crossing grew by 30 to 40 ps every cycle, and one cycle slipped (32 and 31 VCO edges a reference cycle). At tt in the CI run, the run with the pump off read 3.9805 GHz between 44 and 50 ns, at the control voltage (0.715 V) for which the fit gave 4.000 GHz at code 33. At ff the ten cycles drifted from -15 to +55 ps.

The fit drove vctrl from a source through 1 kohm, with the QVCO, its buffers and dividers alone. In the loop vctrl is the filter node with its capacitors, the pumps and the preset switch, and the QVCO starts from its operating point with the rest of the top level. The fit read this QVCO about 20 MHz fast, which the ten cycles can't pull in.

The fit now runs in the loop's own environment (`bench/loop_fit.sp`). It is the whole top level of `ip/boxqlock.spice` with the sampling pump and the helper disabled, vctrl and C1 started at the fit voltage on the filter's own capacitors, and the same start of the QVCO as the transistor run. The transistor run (`bench/loop_transistor.sp`) starts at the lock voltage that this fit gives, corrected by the rise of vctrl that the fit saw at the start (about 6 mV at tt). Its QVCO runs 16 ns with the pumps off, and its control block then places the first reference edge against the running QVCO.

With the leaves of the first loop (the cells of the CI run above), tt, outside signoff with signoff's header and ngspice settings:
- the fit read 4.00046 GHz at code 32 and 0.856 V, Kvco 26.8 MHz/V, lock at 0.839 V;
- the transistor run read 4.000006 GHz with the pumps off, then 32 edges in every one of the ten cycles, with the error against the settling run's delay going from +41.9 ps to +12.3 ps (a correction of the right sign).
