# I output stuck high at tt inside the whole top level

With the output buffer that has the differential preamp ahead of the self-biased inverters, the loop bench stopped in its first fit point at tt. `bench/loop_fit.sp` (code 31, vctrl 0.85 V, 16.7 ns) measured the tap and the CML crossing but no rising edge of `i` after 13 ns.

What the run showed:
- the I taps swung 0.68 V peak to peak around 0.36 V, and the CML outputs crossed every period;
- `i` stayed between 1.6 and 1.83 V from 5 to 20 ns;
- the preamp drains of the I buffer (`xobi.pd_p`, `xobi.pd_n`) stayed between 1.77 and 1.82 V, so the preamp carried almost no current;
- `ibias_obi` sat at 3 mV, `xobi.pb` at 0.78 V and `xobi.nb` at 0.58 V.

The same buffer toggles in `outbuf_drive`, which feeds it from an ideal 20 uA sink.

## Cause

The buffer's bias input passed the bias block's current through a pfet switch (`xbsw`, gate on enb at 0 V) from the diode at `pb`. At 20 uA that diode puts `pb` near 0.28 V, so the switch has less than its threshold of gate drive and is cut off. In the top level the bias block's cascoded sink can't pull `ibias_obi` below ground, and it fell into triode at 3 mV with a few uA. The preamp's tail and the gain loop's OTA, which mirror `nb`, were starved.

An operating point of the buffer alone with the ideal sink put `ibias` at -8.9 V, which is how `outbuf_drive` reached 20 uA through the same switch. The slow bias nodes (`vm`, the self-bias resistors) and the fit's short window were not the cause.

## Fix

`xbsw` is now an nfet with its gate on `en`. Operating points of the buffer on the bias block (not an ideal sink) give:

| Corner | ibias_obi (V) | pb (V) | nb (V) | preamp drain (V) |
|---|---|---|---|---|
| tt | 0.258 | 0.279 | 0.868 | 1.53 |
| ss | 0.231 | 0.263 | 0.877 | 1.43 |
| ff | 0.314 | 0.328 | 0.859 | 1.65 |

With the fix the fit at tt (code 31, vctrl 0.85 V, schematic) reads I edges from 0.3 ns on.

## Start of the taps

The vm dip seen in the failing run is real but harmless once the buffer has its current. At the operating point the taps sit at the tank's mean, about 0.2 V above their running mean, and the step at the start reaches the preamp through its AC coupling. vm then fell by 0.26 V and recovers with about 40 ns, and the buffer's delay drifted by a few ps every nanosecond while it did. The loop decks now start the taps at their running mean as well as the tank, and the fit reads its period on the taps rather than on `i`.
