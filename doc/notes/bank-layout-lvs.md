# bank: first layout against LVS and DRC

The first pass of layout/bank.tcl met four problems before `signoff run signoff/bank.toml --only drc,lvs` passed.

- Magic's full rules found 249 errors in the first GDS. Via pads of 0.32 um on the 0.23 um switch strips came within 0.10 um of the gate joins, the snake resistors' contact metal lacked its 0.06 um end enclosure, single vias left metal3 under its minimum area, and the bias pfets of bits 3 to 5, drawn as four 1 um pfets at a 2 um pitch, put their guard rings 0.25 um apart. The joins were moved out, the pads enlarged, and those pfets are now one device of two or four fingers each.
- LVS split bias3 and bias4. The drain drop of the new two-finger pfets landed 0.3 um outside the metal2 bias rail, so the rail now starts at the outer edge of the inverter column.
- LVS then read the snake resistors longer than the schematic (42.52 um for 42, 21.86 for 21, 14.36 for 13.5). The extracted length of a snake is its segments plus 1.2 um plus 0.13 um for each bend, so the segments were shortened to 11.72, 8.06, 6.51 and 4.01 um.
- After the MIM units were trimmed (see bank-extracted-steps.md), LVS found R5p and R5n open from their plates while DRC still passed. The row had moved by 0.16 um, and the plate via of R5 rounded to a 0.255 um via1 under a stacked via2, for which Magic writes no cut. All vias are now drawn with margin over their minimum (via1 0.30, via2 0.32, via3 0.36 um), so rounding can't drop them below it.

The signed-off layout is 150.0 x 138.2 um (bank.area_um2 = 20730 in the signoff run of bank.toml).
