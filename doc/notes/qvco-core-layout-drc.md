# QVCO core layout: DRC at the first drawing

The first complete drawing of qvco_core failed both decks (`signoff run signoff/qvco_core.toml --only drc,lvs`). Every error sat in geometry that the script adds around the kit's generators, in three places.

| Rule | Count | Where |
|---|---|---|
| ct.2 / mcon.2, mcon spacing | 232 | corners of the guard rings of every multi-finger MOS |
| m1.1 / met1.1, metal1 width | 240 | the same corners |
| m1.2, m1.6, metal1 spacing and area | 3 + 3 | single-finger MOS at l = 0.15 um in the centre |
| m3.6 / met3.6, metal3 area | 38 | under the metal4 risers of the MIM top plates |

## Causes

- The guard rings were asked for contacts on all four sides (viagl, viagr, viagt, viagb at 100). Where the side and top rows meet, the generator leaves contacts too close and metal1 slivers.
- The source and drain vias of a single finger had their wide metal1 enclosure across the stripe. At l = 0.15 um the stripes are 0.44 um apart, which left 0.08 um of metal1 between the pads. The lone bottom gate pad of such a device is also under the metal1 area.
- A metal4 riser ends on its track with via3 over via2, and the metal3 between them was only the two vias' own enclosures.

## Fix

- Rings are contacted on the top side only. A source tied to its body reaches the ring past its top corner, on the side the drain does not leave.
- Single fingers take their wide via enclosure above and below the via, with a 0.5 um metal2 pad, and both gate rows of every device are barred in metal1.
- Every metal4 riser gets a 0.7 um metal3 pad at its track.

The next run passed both Magic's full rules and the kit's KLayout deck (25 s). The pad fix of the single fingers first grew the metal2 strap past the stripe centre, which gave metal2 spacing errors on the same three devices, so the pad is drawn with the via instead.
