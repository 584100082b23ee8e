# I output stuck high at tt inside the whole top level

With the leaves of the QVCO commit that drives the PMOS n-wells and the output buffer with the differential preamp, the loop bench stops in its first fit point at tt. `bench/loop_fit.sp` (code 32, vctrl 0.85 V, run with signoff's header and ngspice settings) measures the tap and the CML crossing but no rising edge of `i` after 13 ns.

What the run shows:
- the I taps swing 0.69 V peak to peak around 0.36 V, and the CML outputs cross every period;
- `i` stays between 1.6 and 1.83 V from 5 to 20 ns, with the kick of the tank at 30 mV and at 300 mV alike;
- with the buffer of the later commit that sets its attenuator near one half, a 50 mV kick gives taps of 0.85 V peak to peak around 0.50 V at code 31, and `i` still has no rising edge from 21 to 24.7 ns;
- the preamp drains of the I buffer (`xobi.pd_p`, `xobi.pd_n`) stay between 1.77 and 1.81 V, and its input bias `vm` falls from 1.18 V to 0.92 V over the first 10 ns.

The same decks lock at tt and ff with the leaves of the first loop (the settling runs at both corners, the transistor run at tt), so we take the fault to lie in the output buffer's CMOS path with the QVCO's present taps. It is not fixed here, and until it is the loop bench fails at tt on the present leaves.

At ss the same fit point does give I edges, but the I taps never cross each other from 13 to 16.7 ns (0.36 V peak to peak around 0.27 V), so the fit finds no tap edge either. The likely cause is the start kick below, which leaves the taps a differential offset that the present QVCO holds longer than the first one did.

The large start kick (300 mV on the tank) also steps the buffer's AC-coupled preamp inputs, by up to 2.7 V at `a_n`, and they recover with 5 ns. The transistor run gives the QVCO 16 ns before the pumps come on, which covers this, but a smaller kick should be tried once the buffer toggles.
