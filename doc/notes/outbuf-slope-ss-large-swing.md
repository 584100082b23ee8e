# outbuf: detector slope at ss with large taps

With the attenuator opened to about 0.55 (40 fF series, 15 fF shunt), outbuf_drive at ss (schematic) gave a slope spread of 26 %. The slope was 0.303 V/rad at the nominal 0.65 V tap swing and 0.382 V/rad at 0.9 V, while the CML amplitude stayed at 0.325 V. The gain loop holds the peak, but at 0.9 V about 1 V of differential swing reached the gates, and even with the degeneration at its largest (2 kohm) the pair steered most of its tail current. The output then flattened toward a square wave, whose zero-crossing slope is larger than its peak.

We closed the attenuator to about 0.5 (35 fF series, 22 fF shunt) and raised the largest degeneration to 3 kohm. Scratch runs of the first 70 ns of outbuf_drive (schematic) then gave 0.323 V/rad at ss with 0.9 V taps and 0.293 V/rad at tt with 0.45 V taps, where the loop is near its top gain.
