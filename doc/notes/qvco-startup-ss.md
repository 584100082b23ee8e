# QVCO: start-up gain short at ss

The first cut gave a small-signal loop gain of 1.76 in qvco_start at ss (coil_q 10, code 32, 3.76 GHz), against at least 2. The ss tap swing was 0.38 V a side, so the output buffer had no margin either.

A scratch ac sweep of the tap conductance at ss showed where the loss sits. With an ideal coil the gain rose to 7.2, so the coil alone takes about three quarters of the tank loss. The varactor bias resistors, the tap resistor and the body networks share the rest. The current is fixed by the power budget, so the gain has to come from the tap ratio and the transconductance at 1.5 mA a device.

The body and n-well coupling networks cost gain as well. In the same ac sweep at ss (code 24, 3.9 GHz) the gain was 2.78 with no coupling, 2.27 with the first p-well networks and 1.78 with 1.15 pF into each p-well and 1.8 pF into each n-well. The series and bleed resistors hardly matter. The loss comes with the coupling itself, which moves the oscillation off the tank resonance.

We changed these in both cores:
- c1 from 1.6 to 6 pF, which moves n from 0.84 to about 0.92;
- the NMOS pair from 60 to 160 um, in moderate inversion at 1.5 mA;
- the class-C PMOS from 120 to 240 um, with its gate coupling from 0.5 to 1.8 pF;
- the coupling capacitors held at 0.3 pF into each p-well and 0.4 pF into each n-well.

The fixed tank capacitor went from 20.7 to 12.6 um to bring the bands back around 4 GHz.

qvco_start now searches for the lowest band that the corner uses (the highest code that still reaches 3.90 GHz at vctrl 0.40 V) and measures the gain there, with the real output buffers on the taps.

| Corner | Band | Frequency | Loop gain | Tap swing (differential) | Start-up | QVCO current |
|---|---|---|---|---|---|---|
| tt | 37 | 3.894 GHz | 2.63 | 0.88 V | 33 ns | 6.14 mA |
| ss | 25 | 3.901 GHz | 2.10 | 0.81 V | 47 ns | 6.30 mA |
| ff | 53 | 3.893 GHz | 3.36 | 0.90 V | 13 ns | 5.74 mA |

The ss margin is thin. More gain would need more current, which the power budget does not have.
