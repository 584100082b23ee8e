# QVCO core layout: unequal tap capacitance

The devices of the four half cores are mirror images, but the first matched extraction gave the four taps unequal wiring capacitance (all nets each tap touches, `signoff extract`):

| Tap | First layout (fF) | Now (fF) |
|---|---|---|
| ti_p | 546 | 578 |
| ti_n | 533 | 576 |
| tq_p | 518 | 576 |
| tq_n | 567 | 574 |

The sensitivities in "QVCO: I/Q error from the coupling resistors" (section Sensitivities) put 5% of the 0.1 pF c2 on one tap (5 fF) at 2.7 deg of I/Q error, so a spread of 49 fF could not stand.

## Cause

Each coupling net runs on its own metal2 track from its core to the other core's coupling capacitors, and the I/Q ring has one link that crosses the whole block. The tracks were 324 to 800 um long. Adjacent tap tracks also coupled to each other (33 fF), and the outer two had a tank track or a short bias track as their other neighbour.

## Fix

- The four tap tracks share one span, the union of their risers.
- They sit 4 um from any other track, with a vss line on each side of every tap track, tied to the vss track at both ends.

The taps now differ by 4 fF, with 199 to 201 fF each to vss and nothing between taps. Each tap gained about 30 fF. The extracted start-up gain at ss went from 2.21 to 2.20 and the frequency at tt from 3.603 to 3.583 GHz (`signoff run signoff/qvco_core.toml` before and after, with the bank stand-in of tt code 37).

## Later change

The tap tracks and their shields were taken out when the coupling capacitors moved next to the taps that drive them (see "QVCO core: frequency of the extracted core", section Changes). Each tap track now spans only its own half, the four halves are mirror images, and the long tracks are the eight coupling nets on one common span. In the extraction of that layout the taps differ by 2.0 fF (218.4 to 220.4 fF besides the c1 overlap), the px nets by 3.0 fF (134.8 to 137.8 fF) and the bx nets by 1.1 fF (129.0 to 130.1 fF), from `signoff extract` of the core with the varactor p-wells drawn.

The coupling pairs on that span then coupled to each other, one pair to the next, and the extracted core read -1.16 deg of I/Q error with no mismatch. vss shields now stand between the pairs (see "QVCO: systematic I/Q error of the drawn core and the output loads").
