# QVCO: the first cut latched instead of oscillating

The first cut put both pairs on the tap nodes with their gates on the opposite tap (NMOS directly, PMOS through its coupling capacitor). In a scratch transient of the QVCO with its buffers at tt, the taps went to a static 1.1 to 1.4 V differential within 5 ns and no oscillation followed.

The cause is the tapping capacitor C1, which leaves the taps without any differential DC path, so nothing shorts the pairs at low frequency. The NMOS pair then has a DC loop gain far above 1, and the PMOS pair does too above the 11 MHz corner of its gate coupling (28 kohm and 0.5 pF).

We now drive both gates from the opposite tank node, which the coil shorts differentially at DC, and keep the drains on the taps. Each tank node takes its DC from its own tap through 2 kohm of res_high_po, so the NMOS pair still biases itself in common mode. That resistor sees only (1 - n) of the swing and costs about 1% of the tank Q. The loop gain is now n (gm_n + k n gm_p) R_p / 2 instead of n^2 (gm_n + gm_p) R_p / 2.
