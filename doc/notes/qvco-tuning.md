# QVCO: Kvco low and band ranges unreliable

The first loop on transistors measured +26 MHz/V at tt, and the varactor range of a band was about 24 MHz against 45 MHz. The qvco_tune bench could not settle the question. It stepped the bank code inside one transient with 12 ns a point, while an MSB that turns off takes about 60 ns to return its plates to vdd (bank_caps, t_off_settle_ns). Its code 32 range read 41 MHz and its code 31 range 21 MHz in the same run at tt.

We replaced it with the bank bench. Each of the 128 points (every code at 0.40 and 1.30 V) gets its own operating point, with the bank code and vctrl as DC values, and a 40 fC kick that puts the tanks near their final swing. The period is averaged over eight cycles in a 4.2 ns transient. The ranges are now consistent from code to code.

The varactor was then resized from that bench:
- three units a side as before, gates at 1.3 V, 1.6 V and vdd, but 8 um by 0.5 um (4 um2) instead of 1.65 um by 1 um, which gives about 47 MHz of range at 4 GHz at tt;
- the shorter channel keeps the unit Q up, and the area is what sets the threshold mismatch;
- the coupling capacitor grew from 0.2 to 0.4 pF, so the unit still sees about 90% of the tank swing.

Note that a 4.2 ns transient reads the frequency before the slow bias nodes have settled. The class-C PMOS gates are biased through 28 kohm against 1.8 pF, and at ss code 25 the frequency rose from 3.886 GHz at 30 ns to 3.922 GHz after 45 ns in a debug copy of qvco_start. The bank bench shares this offset between the two ends of a band, so it moves the bands more than their ranges.
