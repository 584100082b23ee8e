# QVCO core layout: MIM array columns

The first LVS of the drawn core counted 42 MIMs in the layout against 38 in the schematic (parallel ones merged), with four top plates and four bottom plates of the tap capacitors on nets of their own.

The tap capacitor c1 of each side is drawn as one 2 x 2 array of the kit's MIM generator. The generator joins the rows of an array (top plates by metal4 stubs, bottom plates by its via3 strips) but leaves the two columns apart, and only one column had its risers.

Each column of an array now has its own top and bottom risers to the channel. The same run showed a riser that started above the via of its source strap on the varactor bias switch, which left that pfet's source and n-well off vdd. Risers of single devices now start at the strap positions that the MOS procedure returns.
