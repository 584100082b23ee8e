# QVCO did not start inside the loop

The first loop bench run at tt found no oscillation in the fit (12 mV of tap swing after 5 ns, decaying). The tail node of each core sat at 1.78 V with its mirror in triode.

The cause was vbp. The bias block gave the provisional 1.10 V, while the class-C PMOS pair was designed for 0.5 V in the QVCO benches. With 1.10 V on the gates the PMOS pair was off at start-up.

The vbp divider in `ip/bias.spice` was changed to 0.278 vdd (0.505 V at tt in `bias_op`). The fit then oscillates at every point.
