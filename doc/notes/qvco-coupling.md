# QVCO: weak quadrature coupling

The qvco bench gave an I/Q sigma of 2.29 deg at the tanks over 16 samples at tt, against 0.8 deg. To see the coupling apart from mismatch, we added 10 fF to both nodes of the I tank in a scratch copy of the bank bench (code 32, 0.85 V, tt) and read the I/Q error at 25 to 30 ns. The error moved by 22 deg, which puts m near 0.1 with a tank Q near 10. At that sensitivity a sigma of 0.8 deg allows well under 1 fF of tank mismatch.

The p-well drive cannot grow much, since the body swing is already a few tenths of a volt and the forward bias must stay under 0.35 V at 125 C. We therefore drive the PMOS n-wells too. Each PMOS sits in its own n-well, biased at its source through 1 kohm, and is driven through a capacitor and 0.25 kohm from the same tap as the NMOS body on its drain. A higher n-well voltage lowers the PMOS current into that tap, so both wells push the drain the same way.

The same scratch test gave:

| P-well coupling | N-well coupling | Shift for 10 fF | ss loop gain |
|---|---|---|---|
| 0.4 pF | none | 22 deg | 2.27 |
| 0.6 pF | 0.6 pF | 9.2 deg | 1.88 |
| 1.6 pF | 2.3 pF | 6.7 deg | below 1.8 |
| 0.3 pF | 0.4 pF, wider pairs | 11.4 deg | 2.10 |

The last row is the design. The start-up gain at ss sets the limit, so the coupling stops well short of the body forward-bias limit (0.19 V on the p-wells and 0.15 V on the n-wells at ss, from qvco_start).

Larger coupling capacitors first stopped qvco_start at ss on a time step too small during the enable. The taps rise by about 0.7 V as the tails turn on, and with 1.15 pF on each p-well the bodies reached 0.32 V of forward bias through the 2 kohm bleed. The bleed resistors on both wells are now 1 kohm, and the enable inverter pulls the tail switch gates down through a weak NMOS, so the tails ramp over about 15 ns.

The qvco bench at tt on this core did not follow the scratch test. Of its 16 fixed-seed samples, 15 read -4.98 to +5.22 deg at the tanks (sigma 2.91 deg, 6 outside 3 deg), against -3.69 to +3.59 deg (sigma 2.29 deg) for the first cut. Sample 3 stopped on a time step too small in the bench's own load and gave no figure. The sensitivity to a tank imbalance halved, so the mismatch that reaches the tanks must have grown by more than that, and we have not found where. On sample 1 (+5.2 deg at 30 ns, +5.8 deg at 84 ns) we zeroed one group of the kit's mismatch parameters at a time: without the MIM mismatch it read +5.5 deg, without the 1.8 V FET thresholds +4.6 deg and without the poly resistors +4.1 deg. The 0.25 kohm series resistors (2 by 0.3 um) are one known part: 2.7% on one of them moves the error by 0.16 deg, so the eight of them give about 0.45 deg. The I/Q row stays open.

The 0.16 deg above did not hold up. One device at a time in the settled qvco bench, 4% on one p-well series resistor moved the error by 1.6 deg and on one n-well series resistor by 2.0 deg, and these resistors turned out to be the source (see "QVCO: I/Q error from the coupling resistors").
