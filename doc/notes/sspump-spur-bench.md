# spur: ripple read through a leaning trend, and a lock run too slow

The first `spur` deck ran the chain at the lock phase with vctrl on the filter for 58 ns, took the trend out with a least-squares line over five reference periods and read the 125 MHz bin of what was left. Two things went wrong.

- Its known-answer case (1 mV at 125 MHz on a ramp of 10 mV/us) read 0.97 mV and a ramp of 0.12 mV/us. Over whole periods a sine is not orthogonal to time, and its covariance with t is A cos(phi)/omega, as large as the ramp's, so the fitted line leaned with the ripple's phase.
- At tt the whole deck took 513 s of CPU against a budget of about 240 s. The two QVCO copies stay in the netlist for the lock run, disabled, and cost most of its 350 s. An `.if` around them breaks the kit's parameters, and removing their supply made the run slower still.

The deck now reads the ripple as the pump's current times vctrl's impedance. The three chains hold vctrl at 0.85 V, so their currents repeat exactly, and one DFT bin of each over the second period is carried to the lock phase by the same parabola that finds it. An ac run of the loop filter with the rest of the vctrl load and an idle pump gives the impedance at 125 MHz. This is exact while the pump's output current does not depend on a ripple of a millivolt. The known-answer cases in `tests/test_detector_measure.sh` read 1.00 and 2.00 mV, and a scratch run at tt took 126 s. The figures of the earlier runs were discarded.
