# Loop decks fail on a time step in the deep n-well diode

The first runs of `bench/loop_fit.sp` at tt (code 32, vctrl 0.85 V) stopped with "Timestep too small" at exactly the stop time of the transient, once at 18.0 ns and once at 18.7 ns. Both times the step collapsed to 6e-24 s in the p-well to deep n-well diode of a coupled NMOS (`xdw_ip`, `xdw_in`). ngspice then marks the whole run aborted, so the runner rejects it although every measurement window had closed.

Every loop deck now declares its transient 1 ns longer than it needs and pauses at the intended stop time with `stop when time > t_stop` in its control block, and the measurements are taken from the control block after the pause. The fits at tt and ff and the settling and transistor runs then completed.

This only moved the failure away from the end of the run. A fit at ff with the QVCO given 40 ns (`--qvco-ns 40`, leaves of the first loop) failed the same way at 24.1 ns, which is the falling edge of a reference pulse. Every failure so far sits on a breakpoint, where ngspice cuts the step short, and in the same diode, for which the kit prints "IKR too small - model effect disabled" at every start. The cause inside the diode model was not traced, and the fault is open.
