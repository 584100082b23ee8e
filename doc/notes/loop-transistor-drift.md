# Whole transistor loop slips against the fit

In the second run of the loop bench (the whole transistor loop for ten reference cycles), the delay from each reference edge to the next I crossing grows by 30 to 40 ps every cycle, and one cycle slips (32 and 31 VCO edges a reference cycle). At tt in the CI run, the run with the pump off read 3.9805 GHz between 44 and 50 ns, at the control voltage (0.715 V) for which the fit gives 4.000 GHz at code 33. The loop bench gave the QVCO 50 ns to settle first. The offset stayed, so settling is not the cause.

The likely cause is the fit deck. It drives vctrl through 1 kohm from a source, while in the loop vctrl carries the filter's 0.3 pF and the pumps. The varactors put current at twice the VCO frequency into vctrl. On the fit's high-impedance node that current moves the varactor bias within each cycle and shifts the frequency by some 20 MHz (about one bank LSB). This has not been confirmed by a run.

Not fixed yet. The fit deck should drive vctrl through the loop filter itself (preset to the fit voltage), so that both runs see the same node. Until then the settling run locks a behavioural QVCO that is about 20 MHz fast against the transistor one. The transistor run gives the power in lock, but not the right count and correction. The ten cycles are too short to pull in 20 MHz.
