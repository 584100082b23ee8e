# Whole transistor loop slipped against the fit

In the second run of the loop bench (the whole transistor loop for ten reference cycles), the delay from each reference edge to the next I crossing grew by 30 to 40 ps every cycle, and one cycle slipped (32 and 31 VCO edges a reference cycle). At tt in the CI run, the run with the pump off read 3.9805 GHz between 44 and 50 ns, at the control voltage (0.715 V) for which the fit gave 4.000 GHz at code 33. At ff the ten cycles drifted from -15 to +55 ps.

The fit drove vctrl from a source through 1 kohm, with the QVCO, its buffers and dividers alone. In the loop vctrl is the filter node with its capacitors, the pumps and the preset switch, and the QVCO starts from its operating point with the rest of the top level. The fit read this QVCO about 20 MHz fast, which the ten cycles can't pull in.

The fit now runs in the loop's own environment (`bench/loop_fit.sp`). It is the whole top level of `ip/boxqlock.spice` with the sampling pump and the helper disabled, vctrl and C1 started at the fit voltage on the filter's own capacitors, and the same start of the QVCO as the transistor run. The transistor run (`bench/loop_transistor.sp`) starts at the lock voltage that this fit gives, corrected by the rise of vctrl that the fit saw at the start (about 6 mV at tt). Its QVCO runs with the pumps off until ton, and the deck's control block then places the first reference edge against the running QVCO. The present leaves at tt are in `loop-transistor-buffer-drift.md`.

With the leaves of the first loop (the cells of the CI run above), tt, outside signoff with signoff's header and ngspice settings:
- the fit read 4.00046 GHz at code 32 and 0.856 V, Kvco 26.8 MHz/V, lock at 0.839 V;
- the transistor run read 4.000006 GHz with the pumps off, then 32 edges in every one of the ten cycles, with the error against the settling run's delay going from +41.9 ps to +12.3 ps (a correction of the right sign).

At ff, with the same leaves, the fit settled on code 51 (4.0102 GHz at 0.856 V, Kvco 25.5 MHz/V, lock at 0.454 V), and the transistor run read 4.0019 GHz with the pumps off. Its ten cycles kept 32 edges each, but the error against the settling run's delay grew from +68.6 ps to +90.8 ps, so the correction row fails there. The QVCO had not settled at 16 ns: with the pumps off its frequency fell from 4.0160 GHz at 5 ns to 4.0018 GHz at 13 ns and was still falling by about 0.15 MHz/ns at 25 ns, while at tt it held within 0.3 MHz from 12 ns on. The fit reads the same early window, so both runs carry a frequency some 4 MHz above the settled one, which ten cycles can't pull in. `--qvco-ns` moves the fit's window and the start of the pumps later together. A first try at ff with 40 ns stopped in its fit on the diode fault of `loop-last-step.md`, so the longer start is not shown to help yet.
