# Transient stops on the step grid

The `model` bench at tt and 125 C stopped in its QVCO run with "Timestep too small; time = 7e-09, timestep = 6.25e-24", on node xbias.enb, which has no edge in that deck. The deck's `.tran` stop time was an exact multiple of its maximum step, so every step was 5 ps and, after 1400 of them, the last time point fell 1e-22 s short of 7 ns from rounding. With signoff's `ngbehavior=hsa` ngspice cannot converge on the leftover step and aborts. The node that ngspice names changes with any small edit of the circuit, and the same deck with 11 fF in place of 10 fF on vbp ran at every stop time tried. The loop decks' failures at 18.0, 18.7 and 24.1 ns, in the deep n-well diodes, look like the same effect.

Fix: every transient bench that ends on its step grid now ends half a step later (for example `tran 5p 4.2025n`, `.tran {step_ps*1p} {stop_ns*1n+step_ps*0.5p}`). Measurement windows are given in absolute times, so no figure moves.

Moving the stop half a step off the grid was not enough. The `model` bench's QVCO run at ff then stopped at its new stop time (7.0025 ns) on the body node of xbias.xc6. The QVCO decks of the block measurements now pause at the stop time and declare the transient 1 ns longer, as the loop decks do (`stop when time > t_stop`), and the ff run passed that point.
