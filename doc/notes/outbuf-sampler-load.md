# outbuf: CML stage limiting into the sampler

The first cut ran the CML pair at about 0.3 mA a side with 1.35 kohm loads and 800 ohm of degeneration. In a scratch copy of outbuf_drive at tt it gave 0.28 V differential with the 0.65 V tap sine, but the current swing this needed was larger than the bias, so the stage was limiting and its slope would follow I/(omega C).

The cause is the sampler. During track its 50 fF hold capacitors sit behind 470 ohm switches, which adds about 2 mS at 4 GHz to each output. We estimate the output impedance at 4 GHz near 250 ohm, well below the 1.35 kohm load.

We raised the pair to 0.6 mA a side with 0.67 kohm loads (the replica still holds the drop at vdd - vref), set the attenuator to about 0.4, and let the gain loop set the degeneration. The load filters the harmonics, so the output stays close to a sine. The CML part is now sized for about 1.4 mA with its replica and gain loop, against 0.6 mA in the power budget.
