# bank: short steps of the small bits after extraction

The MIM units kept their schematic trim in the first LVS-clean layout (3.28, 3.19, 3.16, 3.15 and 3.14 um for bits 0 to 5).
bank_steps on the extracted bank (signoff sim of bank.toml) read dnl_lsb = 0.415 at tt, 0.373 at ss and 0.459 at ff, each at the step into bit 4.
Each bit's weight, divided by its number of units and the mean step, came out at 0.929, 0.948, 0.972, 0.999, 1.007 and 1.006 for bits 0 to 5 at tt.

The small bits lose a larger share of their step to the fixed load on their plates.
Each plate carries its switch's junctions, a pull-down, a resistor and its wiring, and in the schematic only the junctions and the resistor were allowed for.

We enlarged the units of bits 0 to 3 to 3.37, 3.25, 3.20 and 3.16 um. Each unit's area was scaled by its missing weight to the power 2/3, on the estimate that a unit's step grows as its area to the power 1.5.
The same runs now read:

| corner | dnl_lsb | worst step | mean step (fF) |
|---|---|---|---|
| tt | 0.055 | 16 | 7.85 |
| ss | 0.038 | 40 | 9.51 |
| ff | 0.085 | 16 | 6.42 |

The extracted bank also adds fixed capacitance to the tank.
Its code 0 reads 277 fF at tt against about 160 fF in a scratch run of the schematic bank alone, mostly the MIM bottom plates and tank rails to the substrate (61 fF on p and 69 fF on n) and the plate wiring beside the tank strips.
