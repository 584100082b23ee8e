# Transistor run started over after its pause

The transistor run used to pause at ton (pumps off), read the QVCO's period and last I edge, place the first reference edge with `alter`, switch the pumps on and `resume`. At tt (code 32, vlock 0.901 V, ton 14 ns, schematic) its ten cycles drifted from -3.4 to +29.3 ps against the settling run's delay, so `transistor_correction_ok` read 0.

The run's own figures did not fit together. The measures taken at the pause gave vctrl 0.9002 V and 4.00077 GHz on the taps between 11 and 14 ns. The table written at the end of the same run had vctrl between 0.877 and 0.883 V and `i` at 3.991 GHz over the same window, and vctrl fell from 0.900 V at 0 ns to 0.876 V by 6 ns, which is what the sampling pump does when it is on without reference edges.

## Cause

In this circuit ngspice ends the first part at the `stop when` condition with "Too many iterations without convergence" and not with "pause requested" (the fits show the same message at their stop). After that return, `resume` does not continue the paused transient but runs it again from 0 with the altered sources, so the pumps were on from the start and the reference edge no longer sat against the QVCO's phase. A small RC deck paused and resumed the same way continues correctly, which is why the control block looked sound. Nothing in the log is an error line, so the runner passed it.

## Fix

The transistor run is now two ngspice runs of the same deck from the same start. The first stops at ton with the pumps off and reports `pre_period` and `pre_last`. The driver places the first reference edge from them, and the second run starts again from 0 with that edge and the pumps switched on at ton by a PWL source. Up to ton the two runs see the same sources, so the QVCO's phase agrees. The first run costs about ton of extra simulated time.
