# Loop decks failed on their last time step

The first runs of `bench/loop_fit.sp` at tt (code 32, vctrl 0.85 V) stopped with "Timestep too small" at exactly the stop time of the transient, once at 18.0 ns and once at 18.7 ns. Both times the step collapsed to 6 fs in the p-well to deep n-well diode of a coupled NMOS (`xdw_ip`, `xdw_in`). ngspice then marks the whole run aborted, so the runner rejects it although every measurement window had closed.

The failure follows the end of the run, not the circuit: the time point moved with the stop time, and a 30 ns run of the same top level with the pumps off ended cleanly. ngspice shortens the last step to land on the stop time, and we take it that the diode can't converge on a very short step there. This was not traced further inside ngspice.

Every loop deck now declares its transient 1 ns longer than it needs and pauses at the intended stop time with `stop when time > t_stop` in its control block. The run ends on an ordinary time step and the measurements are taken from the control block after the pause.
