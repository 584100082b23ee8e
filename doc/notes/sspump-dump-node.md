# sspump: common dump node railing between pulses

The first output stage joined the up and down sources at one node and steered it between vctrl and a dump node set by two 90 kohm res_xhigh_po. A scratch copy of detector_gain at tt gave 30 fC at +/-0.1 V but only 49 to 52 fC at +/-0.2 V, so the small-signal gain was about 300 fC/V and the wide one about 250 fC/V.

Between pulses the net output current, which is Gm times the held sample, had no path but the 45 kohm dump node, so that node ran to a rail within a few nanoseconds. The sources left saturation, and at the next pulse the output node shared its charge with vctrl in the direction of the sample. That extra charge grew with the sample until the node clipped.

Each source now runs into its own diode near mid-supply between pulses (xua, xda), so the dump levels no longer depend on the sample. detector_gain at tt now gives 25.2 and 44.7 fC at -0.1 and -0.2 V (200.7 fC/V over the five levels).
