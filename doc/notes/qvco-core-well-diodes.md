# QVCO core: well diodes of the drawn block

The schematic carried each NMOS p-well to the deep n-well as a pw2dn diode (xdw_*, 256 um2) and each PMOS n-well to the substrate as a ps2dn diode (xnw_*, 400 um2). Magic's sky130 extraction makes no device of either junction, so LVS of the drawn core could never match them, and no port exists that could carry them outside the cell. We took all eight out of ip/qvco_core.spice.

What the extraction keeps is each well's area and sidewall capacitance as a fixed capacitor. In the extracted core (`signoff extract`, layout matched), each p-well island (20 x 8.8 um, free of n-well inside the deep n-well) has 23 fF to vdd, and each PMOS n-well net has about 51 fF to vss, well and wiring together.

What is lost:
- the junctions' voltage dependence, so the well capacitance no longer falls with reverse bias or rises near forward bias;
- the forward current of a body or n-well that swings above its source, which qvco_start keeps under 0.21 V on the schematic, where the current is negligible;
- the junctions' leakage.

The schematic benches of the top level no longer see these diodes either, so both views agree on this point. A change in body or n-well swing that approaches forward bias must be checked on a copy of the schematic with the diodes restored.
