# QVCO: Kvco low and band ranges unreliable

The first loop on transistors measured +26 MHz/V at tt, and the varactor range of a band was about 24 MHz against 45 MHz. The qvco_tune bench could not settle the question. It stepped the bank code inside one transient with 12 ns a point, while an MSB that turns off takes about 60 ns to return its plates to vdd (bank_caps, t_off_settle_ns). Its code 32 range read 41 MHz and its code 31 range 21 MHz in the same run at tt.

We replaced it with the bank bench. Each of the 128 points (every code at 0.40 and 1.30 V) gets its own operating point, with the bank code and vctrl as DC values, and a 40 fC kick that puts the tanks near their final swing. The period is averaged over eight cycles in a 4.2 ns transient. Adjacent points scatter by about 3 MHz, so the bench takes Kvco at the lock code from two longer runs of 24 cycles at 0.75 and 0.95 V.

The varactor was then resized from that bench:
- three units a side as before, but 10 um by 0.5 um (5 um2) instead of 1.65 um by 1 um, since the area sets the threshold mismatch and the shorter channel keeps the unit Q up;
- the coupling capacitor grew from 0.2 to 0.5 pF, so each unit still sees about 90% of the tank swing;
- with gates at 1.3 V, 1.6 V and vdd, 4 um2 units gave 47 MHz of range but 74 MHz/V at vmid, because the three transitions bunched in the middle of the range. The gates now sit at 1.0 V, 1.4 V and vdd.

The lower gate biases do not clear the oxide limit. qvco_start at vctrl 0.40 V gives a largest gate to channel voltage of 1.91 V at tt and 2.20 V at ff, on the unit biased at vdd, against 1.95 V. Moving that unit down shifts the tuning curve again and is not done yet.

Note that a 4.2 ns transient reads the frequency before the slow bias nodes have settled. The class-C PMOS gates are biased through 28 kohm against 1.8 pF, and at ss code 25 the frequency rose from 3.886 GHz at 30 ns to 3.922 GHz after 45 ns in a debug copy of qvco_start. The bank bench shares this offset between the two ends of a band, so it moves the bands more than their ranges.

Results of the bank bench on the schematic, buffer inputs as kit capacitors:

| Corner | f_low | f_high | overlap_min | Lock code | Range at lock code | Kvco at lock code | LSB near 4 GHz |
|---|---|---|---|---|---|---|---|
| tt | 3.570 GHz | 4.598 GHz | 0.49 | 31 | 48.4 MHz | 56.4 MHz/V | 12.5 to 16.3 MHz |
| ss | 3.364 GHz | 4.449 GHz | 0.50 | 20 | 52.0 MHz | 62.3 MHz/V | 17.2 to 19.1 MHz |
| ff | 3.787 GHz | 4.756 GHz | 0.60 | 46 | 50.3 MHz | 51.1 MHz/V | 7.3 to 16.0 MHz |

The bank bench took 5.2, 5.0 and 6.9 CPU minutes at tt, ss and ff. The ff run is over its 6-minute budget.
