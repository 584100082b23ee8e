# loopfilter: ripple pole too low for the margin at the fast end

With R = 26 kohm, C1 = 12 pF and C2 = 0.3 pF plus about 0.17 pF of varactors and pumps on vctrl, the ripple pole sat near 13 MHz. A loop crossing at 7.2 MHz (the fast end of the corner spread) loses about 29 deg to it and 10 deg more to half a reference period of sampling delay, so the margin falls under 50 deg there.

We moved the loop gain back from R to the pump and sized the filter for the margin:

| | Before | Now |
|---|---|---|
| R (res_high_po, w = 1) | 26 kohm | 13.0 kohm (l = 38.9) |
| C1 (cap_mim_m3_1) | 12 pF | 21.6 pF, 18 units of 1.2 pF |
| C2 in the cell | 0.3 pF | 0.15 pF |
| R C1, zero | 312 ns, 0.51 MHz | 281 ns, 0.57 MHz |
| R C2 with 0.19 pF on vctrl, pole | 12 ns, 13 MHz | 4.4 ns, 36 MHz |

At 7.2 MHz the zero gives 85 deg and the pole takes 11 deg, which leaves about 63 deg with the delay. The figures are hand arithmetic from the tt values. `detector_gain` reads R at each corner (13.02 kohm at tt, 15.53 at ss, 10.91 at ff, schematic), so at ss the zero falls to about 0.42 MHz and the pole to about 28 MHz. The loop bandwidth and margin rows belong to the model.

C1 now takes about 11000 um2. The preset switches were kept, so the preset time grows with C1. It remains short next to the band search.
