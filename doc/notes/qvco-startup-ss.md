# QVCO: start-up gain short at ss

The first cut gave a small-signal loop gain of 1.76 in qvco_start at ss (coil_q 10, code 32, 3.76 GHz), against at least 2. The ss tap swing was 0.38 V a side, so the output buffer had no margin either.

A scratch ac sweep of the tap conductance at ss showed where the loss sits. With an ideal coil the gain rose to 7.2, so the coil alone takes about three quarters of the tank loss, and the varactor bias resistors, the tap resistor and the body networks share the rest. The current is fixed by the power budget, so the gain had to come from the tap ratio and the transconductance at 1.5 mA a device.

We changed these in both cores:
- c1 from 1.6 to 3.2 pF, which moves n from 0.84 to about 0.9;
- the NMOS pair from 60 to 120 um, in moderate inversion at 1.5 mA;
- the class-C PMOS from 120 to 180 um, with its gate coupling from 0.5 to 1.0 pF.

The fixed tank capacitor was cut from 20.7 to 16.85 um to bring the bands back around 4 GHz.

qvco_start now searches for the lowest band that the corner uses (the highest code that still reaches 3.90 GHz at vctrl 0.40 V) and measures there. At ss that is code 24 at 3.899 GHz, with a loop gain of 2.31, a tap swing of 0.93 V differential and a start-up time of 27 ns.
