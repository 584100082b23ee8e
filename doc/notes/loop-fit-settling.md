# QVCO fit read a bent tuning curve

The first fit of the loop bench stepped vctrl within one transient (8 ns slots) and read Kvco = 9.8 MHz/V at vmid with a curvature of 90 MHz/V^2, so Kvco seemed to fall to zero near the lock voltage.

The cause is the varactor gates. They are AC-coupled to the tank and biased through 28 kohm, so after a step of vctrl on the source and drain they settle with about 15 ns, longer than a slot.

The fit now starts each control voltage from its own operating point (a separate run each). At tt, code 33, it reads +41 MHz/V at vmid and 2 MHz/V^2.
