# Bank bench: lost points

The first full run of the bank bench at tt stopped at code 0 and 0.40 V on a time step too small at 30 ps, in the p-well diode of a coupled NMOS. The 2 mA kick with 10 ps edges moved the taps, and with them the bodies, faster than the solver could follow. The kick is now 1 mA with 40 ps edges, the same 40 fC.

The next run lost 13 of its 128 points between codes 49 and 61. Those bands sit near 3.6 GHz, where the sixteenth rising crossing came after the end of the 3.8 ns transient whenever the start took a little longer. The transient is now 4.2 ns, and the period is taken from the fifth to the thirteenth rising crossing. A point that still fails leaves a zero, and the bench then prints no figure, so the rows fail instead of reading a stale value.

The two runs after the fix completed every point at tt and ss, in 5.2 and 5.0 CPU minutes.
