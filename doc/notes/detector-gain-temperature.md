# Detector gain falls at 125 C

The `model` bench measures the sampler and pump's charge against phase at each corner and again at 125 C for the relock row. The gain at the lock phase (K_d, from `bench/model/detector.sp`) came out as follows, on the schematic:

| Corner | 27 C or the corner's own temperature | 125 C |
|---|---|---|
| tt | 9.94 uA/rad | 2.3 uA/rad |
| ff | 14.37 uA/rad (-40 C) | 0.95 uA/rad |

With it the model's loop crossed at 1.5 MHz at tt and 0.74 MHz at ff at 125 C, against 3 to 8 MHz, and relock at tt and 125 C took 1090 ns against 1000. `detector_gain` at 27 C already spread -29% (ss) to +35% (ff) about its design value.

## Cause

The sampler's switches kicked both hold nodes 0.47 V up as they opened, to 2.08 V at tt, above vdd (a probe of `detector_gain`, described in "Sampler: hold pedestal above vdd"). The pump's followers and pair then ran with little headroom, and the switches' drain junctions were forward biased during the hold. Both get worse as thresholds fall and leakage rises with temperature.

## Fix

Half-size dummy switches in the sampler cancel the pedestal, and the pump's pair now sits directly on the held nodes. The same decks now give, on the schematic:

| Corner | K_d at the corner | K_d at 125 C | Design value at 125 C | Error at 125 C |
|---|---|---|---|---|
| tt | 7.40 uA/rad | 7.17 uA/rad | 7.26 uA/rad | -1.2 % |
| ss | 6.52 uA/rad (125 C) | 6.52 uA/rad | 6.44 uA/rad | +1.3 % |
| ff | 12.07 uA/rad (-40 C) | 9.83 uA/rad | 8.42 uA/rad | +16.7 % |

The design value is 5 MHz / (R x 50 MHz/V) with R of the filter at the same corner and temperature (13.78, 15.52 and 11.87 kohm). The ff row at 125 C is the one outside the band. The model takes K_d as the slope of the straight line between the two points of its 40 deg grid on either side of the lock phase. At ff and -40 C that segment is the steepest of the whole table (96.5 fC/rad), while `detector_gain` reads 81.2 fC/rad there with a 20 deg grid and steady phases. Two scratch copies of the model's detector deck at ff and -40 C (schematic) show that the grid, not the circuit, makes the difference. With the sine's phase moved by 20 deg, the segment about the lock phase gives 84 fC/rad, and with the phase walking the other way it gives 80 to 81 fC/rad. The points of the three runs lie on one curve to within about 4 fC. A K_d read from a curve through three or more points, or from a finer grid, should come closer to `detector_gain`, which has not been run in the model.

The model's rows at 125 C with these figures are in "Sampler: hold pedestal above vdd". Relock at 125 C takes 334 ns at tt, 298 ns at ss and 248 ns at ff.
