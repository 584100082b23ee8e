# outbuf: gain loop lost with the 300 ohm load

The CML load was cut from 0.67 kohm to 300 ohm (two 0.6 kohm units in parallel) so that the sampler sees a short RC at 4 GHz. The stage now runs 0.67 mA a side, and the replica became 16 units at 1/16 of the current, so its drop (vdd - vref, 0.4 V) is twice the load drop of 0.2 V.

In scratch runs of outbuf_drive at tt (schematic) the CML amplitude fell to 0.22 V and the slope to 0.20 V/rad at the nominal tap swing, with the gain loop away from both of its limits. The loop pairs the output peak detector pk with the replica point pt, and the output common mode pc with the replica node pr. pr still followed rep, which the OTA holds at vref, while the output common mode had moved up to vdd - 0.2 V. The pair that compares pc with pr then saw 0.2 V and was fully switched, so the loop had no gain.

We moved pr to the replica's midpoint (8 units from vdd), which sits at the output common mode, and pt to the point 6 units above it (0.15 V). Each pair again sees a few tens of millivolts near regulation. The attenuator was opened to about 0.55 (40 fF series, 15 fF shunt), because the lower load also lowered the top gain.

Scratch runs of the first 70 ns of outbuf_drive (schematic) then gave:

| Corner | Tap swing | CML amplitude, differential | Slope |
|---|---|---|---|
| tt | 0.45 V | 0.292 V | 0.301 V/rad |
| tt | 0.65 V | 0.307 V | 0.283 V/rad |
| ss | 0.45 V | 0.273 V | 0.282 V/rad |
| ss | 0.65 V | 0.286 V | 0.302 V/rad |

The output common mode is now vdd - 0.2 V, not vdd - 0.4 V. The sampler's PMOS switches see 0.2 V more source voltage, which lowers their on-resistance.
