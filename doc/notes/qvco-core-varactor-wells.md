# QVCO core layout: varactor p-wells

When the varactor bodies moved from vss to vvb, the drawn core still had the three units of each half in the substrate and the former divider of two resistors with one tap, so LVS could not match. Each half now has one deep n-well under its three units, drawn with the kit's deep n-well procedure. Its n-well ring (0.4 um outside the deep n-well, 1.03 um inside) carries an n-tap ring, which is tied to vdd at one point of its top edge. The inside of the ring is a single p-well island. The units' own guard rings are the p-taps of that island, and each ring has its own via to the vvb track.

## What the islands needed

- The deep n-well must stand 4.5 um from any n-well that is not its own (nwell.7), and the class-C PMOS n-well (pb) ended 4.1 um from the former first unit. The units moved 3 um away from the PMOS, to unit centres of 96, 101 and 106 um in the half's frame, so the deep n-well begins 5.5 um from that n-well.
- The MIM row's bottom-plate risers come down through the same columns as the unit gates. The pg coupler's riser lands at 108.4 um, so the third gate (106 um) and the well's vdd tap (93.5 um, at the far end of the top edge) are kept clear of it. The body vias sit on the PMOS side of each unit, 1.2 um from its gate riser.
- The single vb track became four (vvb, vb1, vb2, vb3). This raised the tap track into the MIM row's bottom edge at 134.4 um, which failed capm.8, capm.11 and met3.3d in Magic and the via3 rules in the KLayout deck. The channel now starts 4.8 um lower, at 63.2 um, which is still 5 um above the highest resistor head.

The five divider resistors (res_high_po_0p69) are placed in the centre. xrd1 and xrd2 are right of the bias switch, xrd3 is where the former long resistor was, and xrd4 and xrd5 are left of the tail bias diode. Every tap reaches its track through its own riser, so the order of placement does not matter to the netlist.

## Results

| Check | Result |
|---|---|
| DRC, Magic full rules | clean |
| DRC, KLayout deck | clean |
| LVS | matched |
| Area | 177,901 um2 |
| core_startup at tt | 3.08 |
| core_startup at ss | 2.54 |
| core_startup at ff | 3.79 |

Every figure is from `signoff run signoff/qvco_core.toml`, and core_startup (at least 2) is read from the extracted layout. The extracted netlist names vvb, vb1, vb2, vb3 and every vg net, and all twelve varactors have vvb as their body. Mismatch was not simulated in that run.
