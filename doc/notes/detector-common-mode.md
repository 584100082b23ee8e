# Detector gain read at the wrong common mode

The two detector benches disagreed by a factor of 2.5 at tt (schematic). `detector_gain` read 61.7 fC/rad, while the model's detector deck (`bench/model/detector.sp`, model bench at tt) gave a table whose slope at the falling zero is about 24 fC/rad (K_d = 3.03 uA/rad), which put the model's loop_bw_mhz at 1.70.

## Cause

`detector_gain` drove the samplers at vdd - 0.4 V, the common mode of the first 670 ohm CML load. The stage now drops 0.2 V over its 300 ohm loads, and the model's deck already used that level. In a scratch copy of `detector_gain` at tt with the drive moved to vdd - 0.2 V and nothing else changed, the charge per radian fell from 62.3 to 26.6 fC/rad, close to the model's table. `detector_gain` was the wrong bench.

The gain depends this much on the common mode because the held nodes do not sit at it. The sampler's 16 um PMOS switches kick both hold nodes up by about 0.47 V as they open (channel charge and overlap into some 35 fF). At tt the held nodes sat at 1.87 V with the old drive and at 2.08 V with the real one, above vdd. The pump's input pair has its drains at the cascoded PMOS diodes, near 1.14 V, so with 2.08 V on its gates it ran in triode (0.14 V across it) and its gm collapsed. With the drive lowered until the held nodes sat near 1.6 V, the same pump gave 79.8 fC/rad.

## Fix

- `detector_gain` drives the samplers at vdd - 0.2 V, as the model's deck does, and its sweep is centred on the new lock phase (aperture -25 deg).
- `ip/sspump.spice` has a low-Vt NMOS source follower on each held node (10 uA tails copied from nb), which takes the pair's gates down by one Vgs. The degeneration was shortened to l = 2.2 um.

Gm alone could not fix it. In scratch copies at tt with the real drive, halving the degeneration gave 30.6 fC/rad and three times the PMOS mirror width gave 45.7 (six times gave 49.4), all far short of 61.5.

## Results

`detector_gain`, schematic, vdd - 0.2 V drive:

| Corner | Charge per radian | Design value | Error | Lock phase |
|---|---|---|---|---|
| tt | 68.9 fC/rad | 61.5 fC/rad | +12.2% | -26.2 deg |
| ss | 36.4 fC/rad | 51.5 fC/rad | -29.3% | -31.7 deg |
| ff | 99.1 fC/rad | 73.3 fC/rad | +35.1% | -21.4 deg |

ss and ff are still missed, and the spread from ss to ff is wider than with the old pump. At 1.71 V and 125 C the follower and the pair together leave too little headroom for the tails and the pair, which a 2 um standard-Vt follower showed more strongly (27.5 fC/rad at ss). The lasting fix is to take the kick off the held nodes in the sampler (dummy switches or a smaller switch), so that the pump sees the CML common mode. Then the followers can go and the pair's degeneration sets the gain again.

Both were done later. The sampler now has dummy switches and the followers are gone, as described in "Sampler: hold pedestal above vdd".
