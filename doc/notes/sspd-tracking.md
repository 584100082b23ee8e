# sspd: tracking bandwidth at 4 GHz

The first sampler had 6 um PMOS switches and 50 fF MIM hold capacitors. An ac scratch run of the sampler in track, driven through 300 ohm a side with the pump's gates on the hold nodes, gave a transfer of 0.41 at tt and 0.33 at ss at 4 GHz (omega R C of 2.2 and 2.9). The switch alone measured 940 ohm at tt and 1.1 kohm at ss with its source at vdd - 0.4 V, far from the 470 ohm in its comment.

The hold nodes carry more than the MIM. The pump's input gates, the switch drain and the wire add about 35 fF, and a wider switch adds its own gate and junction capacitance on both sides. In the same scratch run the transfer at ss peaked near 16 um of switch and fell again beyond 20 um.

We dropped the MIM and set the switches to 16 um in four fingers, with the inverter that drives them doubled. The ac transfer is now 0.86 at ss, 0.87 at tt and 0.89 at ff (omega R C of 0.60, 0.56 and 0.52).

The transient gain is lower than the ac figure, because the PMOS overdrive at ss is only about 0.3 V and the switch resistance rises over the negative half of the swing. Sampled peaks in a scratch transient were 0.79 of the wave at ss, 0.88 at tt and 0.91 at ff. With the pump trimmed for the middle of that spread, `detector_gain` (schematic) reads:

| Corner | Charge per radian | Filter R | Against its design value |
|---|---|---|---|
| tt | 61.7 fC/rad | 13.02 kohm | +0.4% |
| ss | 44.9 fC/rad | 15.53 kohm | -12.8% |
| ff | 82.9 fC/rad | 10.91 kohm | +13.0% |

The design value is 5 MHz / (R x 50 MHz/V x 125 MHz) with R measured at the corner, because the crossover goes as K R Kvco and the pump's gm follows 1/R by design. Against the tt value of 61.5 fC/rad the raw charge moves by -27% and +35%. The remaining spread is the sampler's, about -10% at ss and +4% at ff against tt. A CML stage whose output impedance follows res_high_po will widen it further, which the bench does not show because its 300 ohm is fixed.
