# spur: ripple read through a leaning trend

The first `spur` deck took the trend of vctrl out with a least-squares line over five reference periods and read the 125 MHz bin of what was left. Its known-answer case (1 mV at 125 MHz on a ramp of 10 mV/us into 20 pF) read 0.97 mV and a ramp of 0.12 mV/us.

Over whole periods a sine is not orthogonal to time. Its covariance with t is A cos(phi)/omega, the same size as the ramp's, so the fitted line leaned with the ripple's phase and took part of the ripple with it.

The trend is now the difference of the means over the first and the last period of the window, which a periodic ripple does not move. The same case reads 1.00 mV and 10 mV/us, and the figures of the `spur` runs made before the change were discarded.
