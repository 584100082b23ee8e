# QVCO: sequence selection by the body coupling

With the first coupling polarity (I bodies from the inverted Q taps, Q bodies from the I taps in phase) and about 0.5 kohm in series with each body, a scratch transient at tt kicked into Q-lags-I settled at Q leading I by 93 deg. Raising the series resistor to 3 kohm did not help. Both sequences then stayed put, 89.5 deg and 269.9 deg, at the same frequency, because the larger resistor also cut the body swing to about 0.1 V and left almost no coupling.

The lag of the RC against the body capacitance favours the other polarity. We now drive the I bodies from the Q taps in phase and the Q bodies from the inverted I taps, with 0.4 pF of coupling and a series resistor of about 0.25 kohm. Scratch runs at tt with a Q-leading kick then drift steadily away from the wrong mode (259 deg at 4 ns, 219 deg at 16 ns). The qvco_seq bench at tt confirms it: the Q-lagging start settles at -0.02 deg and the Q-leading start has reached +8.3 deg of the same sequence after 50 ns, with seq_ok high in both. The pull from the wrong mode is slow, about 40 ns.

A larger series resistor is not the way to a stronger preference, because it trades away coupling strength faster than it adds phase.
