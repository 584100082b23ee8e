# Block measurements over the corner budget

With the tank noise deck fixed, measure() took 312 s of CPU time at tt (schematic, two ngspice runs at a time), against 300 s a corner. The QVCO grid alone was 17 runs of about 8 s (six codes at 0.40, 0.85 and 1.30 V), and the supply pushing, the filter and the detector carried runs that gave nothing the model reads.

Fixes, each checked at tt:

- Only the measured code nearest 4.000 GHz at vmid is run at 0.40 and 1.30 V. The other codes are run at vmid and take that code's change of 1/f^2, as a varactor adding the same capacitance at every code would give. Against the full grid of the first run this reads within 1.25 MHz at every code and voltage (worst at codes 0 and 16, 0.40 V).
- Pushing is a forward difference from +50 mV against the reference run, so the -50 mV run is gone.
- The filter deck takes its three frequencies from one ac sweep, so the operating point is solved once, not three times (13 s down to 4.6 s).
- The detector run ends just after the tenth reference edge (82 ns in place of 90 ns).

measure() then took 257 s of CPU time at tt.

At ff the standby leakage run then took 57 s, because ngspice ran its sweep twice (once for the deck's .dc line and once for `run` in the control block) and every point needs true gmin stepping at -40 C. The sweep is now run from the control block alone. Fewer sweep points would save little, because the cost is in each point's operating point, so the ten points stay.

The helper's charge run now uses 50 ps steps, since only charge and input edges are read. At tt it read 370 uA up, 391 uA down and a 0.917 ns dead zone, against 375 uA, 394 uA and 0.923 ns with 20 ps steps on the same netlist, at 7.2 s of CPU time in place of 13.1 s.

## QVCO start at ss

At ss the start run (enable edge, 2 fC kick at 1 ns, 10 ps steps) had reached only 0.61 V of a 0.93 V tank amplitude when it ended at 40 ns, so measure() stopped. The amplitude grows by about a factor of two every 2 ns at ss. The run now lasts 50 ns. With 20 ps steps the start was damped (49.8 ns at tt against 18.6 ns at 10 ps, and no start at ss), so the step stays at 10 ps.

The 50 ns run still fails at ss with the QVCO core as revised since. The 2 fC kick falls from 1.4 mV to about 0.2 uV within 5 ns, the tank only grows after some 20 ns, with a time constant near 3.3 ns, and it is at 70 uV when the run ends (qvco_start, ss, schematic). The start from a kick then depends on how much of it survives the first 20 ns, so measure() stops at ss with "the QVCO does not start" and writes no parameter file there. This is not fixed. A longer run alone (near 90 ns) would cost about 20 s more CPU time at every corner and still read a start time that depends on the kick's residue.
