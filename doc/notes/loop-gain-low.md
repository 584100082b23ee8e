# Loop gain below the plan

The first transistor figures put the loop gain well under the plan. The QVCO fit in the loop bench read +26 MHz/V at code 33, vmid, tt (plan 50). The sampler passes only 0.56 of the CML wave at 4 GHz through the CML output impedance, so sampler and pump gave 31 fC/rad at tt in `detector_gain` (plan 60). Together that puts the crossover near 1.8 MHz, close to the 1 MHz zero, and the settling run's tail grew long.

Two changes raise the gain by about 2.5:
- `ip/sspump.spice`: the degeneration resistor `xrs` went from l = 8.5 to l = 3, which lifts the pump's charge per volt from 201 to 253 fC/V at tt.
- `ip/loopfilter.spice`: R went from 13 to 26 kohm, which doubles the gain above the zero and moves the zero to 0.5 MHz.

The loop bandwidth and phase margin rows belong to the model, which is not built, so these numbers are estimates from the block benches, not results.
