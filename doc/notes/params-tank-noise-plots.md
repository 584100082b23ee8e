# Tank noise deck could not set its bias points

The tank noise deck (bench/model/qvco_noise.sp) failed at tt in its control block with `Error: RHS "op1.cm_v+op1.xi" invalid`, so no parameter file was written at any corner. The forcing voltages of each bias point were computed from vectors of the operating-point plot while a noise plot was current, and ngspice does not take a plot-qualified vector on the right-hand side of `let`.

Fix: the forcing sources take their values from `.param` expressions of tank_amp, tank_cm and the cycle angle, which the runner passes in. Each later bias point is set with `alterparam angle=...` and `reset`, so no vector is read across plots. The four noise runs then took 2.6 s of CPU time together at tt (schematic).

The first complete run then stopped in tools/model_params.py, because a noise table's scale column is `frequency` and the table reader only took `time`. The reader now takes the scale's name as an argument.
