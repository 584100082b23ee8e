# Detector gain falls at 125 C

The `model` bench measures the sampler and pump's charge against phase at each corner and again at 125 C for the relock row. The gain at the lock phase (K_d, from `bench/model/detector.sp`) came out as follows, on the schematic:

| Corner | 27 C or the corner's own temperature | 125 C |
|---|---|---|
| tt | 9.94 uA/rad | 2.3 uA/rad |
| ff | 14.37 uA/rad (-40 C) | 0.95 uA/rad |

With it the model's loop crosses at 1.5 MHz at tt and 0.74 MHz at ff at 125 C, against 3 to 8 MHz, and relock at tt and 125 C takes 1090 ns against 1000. `detector_gain` at 27 C already spread -29% (ss) to +35% (ff) about its design value.

The likely cause is the sampler's charge injection. Its 16 um PMOS switches kick both hold nodes about 0.47 V up as they open, to some 2.08 V at tt, above vdd (a probe of `detector_gain`). The pump's input followers then start from a level where the input pair and its mirrors have little headroom, and the drain junctions of the switches are forward-biased during the hold. Both get worse as thresholds fall and leakage rises with temperature. This has not been confirmed by a run that removes the kick.

Not fixed. Half-size dummy switches on the hold nodes, driven from the opposite phase, would cancel most of the pedestal and let the pump see the CML common mode again, after which the followers can go and the degeneration alone sets the gain. That changes the detector gain at every corner, so `detector_gain`, the `model` bench and the loop need running again with it.
