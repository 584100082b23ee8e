# bank: fixed capacitance of the drawn bank

The first LVS-clean layout added a large fixed load to the tank.
bank_steps on the extracted bank (signoff sim of bank.toml at tt) read 277.02 fF differential at code 0 and 771.78 fF at code 63, where the schematic bank (same bench, `--schematic`) read 153.12 and 687.28 fF.
Code 0 sets the top of the tuning range, so that excess of 124 fF is what pulled range_high down on the extracted bank.

## Where it was

We took each class of parasitic capacitor out of the extracted netlist in turn and reran codes 0 and 63 (scratch copies of the same bank_steps run at tt).
The table gives how much each class adds to the differential capacitance.

| Class | Code 0, before (fF) | Code 63, before (fF) | Code 0, after (fF) | Code 63, after (fF) |
|---|---|---|---|---|
| tank to vss | 30.6 | 30.6 | 7.8 | 7.8 |
| tank to hold, bias and bit lines | 3.8 | 3.7 | 0.0 | 0.0 |
| tank to plate | 5.7 | 50.2 | 6.1 | 49.8 |
| plate to plate | 63.6 | 0.0 | 61.2 | 0.0 |
| plate to vss | 8.2 | 0.0 | 17.3 | 0.0 |
| plate to hold, bias and bit lines | 5.9 | 0.0 | 6.0 | 0.0 |

- The tank's capacitance to vss (61 fF on p and 69 fF on n, with p's share to hold counted in) came from the metal3 bottom plates of the MIM units, which faced the tank, and from the metal4 tank bars. Every row's bar ran from the rail to the inner edge of the array, 49 um long, although the arrays of bits 0 to 4 are 5 to 24 um wide.
- The largest single item is across the switches. An extraction of a lone kit nfet with 31 fingers of 6.195 um gives 0.95 fF between each pair of neighbouring source and drain strips, which is 63.5 fF from plate_p5 to plate_n5. It loads an off bit in series with its MIMs and is not in the schematic.
- Tank to plate is in parallel with the units and moves with the code, so it counts at code 63 far more than at code 0. It was left as it is.

## Changes

- Each array is placed against the tank rail, so its tank bar spans only its own units. The plate bar is longer instead, but a plate loads an off bit only in series with its MIMs. This took 8.3 fF off the tank's share to vss and 3.4 fF off its share to hold.
- The MIM units are turned over, with the top plates on the tank and the metal3 bottom plates on the switch. An on switch shorts the bottom plate's substrate capacitance, and an off unit has it in series. The off capacitance of every bit rises a little, the small bits most, so the steps shrink. We kept this orientation because code 0 is the figure at risk and the steps can be trimmed back, while the substrate capacitance on the tank cannot be taken out in any other way. The tank's share to vss fell by another 14.5 fF, and the plates' share rose by 6.7 fF.
- The units were retrimmed on the extracted steps to 3.48, 3.32, 3.23, 3.17, 3.14 and 3.13 um for bits 0 to 5. The units of bits 0 to 3 were scaled as before, by the missing weight to the power 1/3 on their side. Bit 5 came out 0.8% heavy after that and lost 0.01 um.

The tank rails were left 2 um wide on metal4. Their capacitance is mostly fringe, so a narrower rail would save little and would add series resistance at the far end of bit 5.

## Results

bank_steps on the extracted bank at tt after each step (signoff sim of bank.toml):

| Layout | Code 0 (fF) | Code 63 (fF) | dnl_lsb |
|---|---|---|---|
| before | 277.02 | 771.78 | 0.055 |
| arrays against the rail | 267.87 | 763.32 | 0.242 |
| MIM top plates on the tank | 259.68 | 744.82 | 0.653 |
| bits 0 to 3 retrimmed | 260.23 | 748.07 | 0.296 |
| bit 5 at 3.13 um | 259.96 | 745.85 | 0.047 |

The schematic bank now reads 153.18 fF at code 0 and 688.26 fF at code 63 (bank_steps at tt, `--schematic`).
Code 0 is 17.1 fF lower, about 34 fF less on each tank node, and code 63 is 25.9 fF lower.

The full run of bank.toml (`signoff run` with `-j 1`) passed DRC, LVS, the layout fault and bank_steps in 84 s, with dnl_lsb = 0.047 at tt (step 32), 0.027 at ss (step 56) and 0.134 at ff (step 32).

## Tuning range

The bank bench on the merged extraction of the new bank, with the schematic QVCO core (signoff sim of zz_bank_ext.toml, which is boxqlock.toml with the bank's layout key), reads as below. The tt run took 364 s.

| Row | Limit | tt | ss |
|---|---|---|---|
| range_low | at most 3.90 GHz | 3.510 GHz | 3.314 GHz |
| range_high | at least 4.10 GHz | 4.340 GHz | 4.198 GHz |
| band_overlap | at least 0.30 | 0.606 | 0.632 |

An earlier run of the same bench on the previous layout read 3.480 GHz for range_low and 4.306 GHz for range_high. It was not repeated here.
The schematic bank now carries the trims made for the layout's loads. The bank bench at ss on the schematic (signoff sim of boxqlock.toml) reads 3.373 GHz, 4.455 GHz and a band_overlap of 0.485, where the schematic run at ss in the bank note on off switches overstressed by the plate level read 0.399.

## Slips on the way

The first redraw with the bars swapped left the plate resistors open from their plates, and the upper switch of bit 5 open from the plate bar.
The resistor's metal4 stub and the plate riser were each drawn from a fixed end towards the plate bar, which had been above them and was now below. The stub then stopped 0.08 um short of its via pad, and the riser no longer reached the upper bus.
LVS caught both. Each is now drawn between the lowest and the highest point it must join.

## Left open

- The switches' finger strips are now the largest part of the excess at code 0. The kit generator can leave part of each source and drain strip without metal1 (`viasrc` and `viadrn` at 50), which gave 0.67 fF a gap instead of 0.95 fF on the lone device. That puts local interconnect in series with every switch, and it was not tried in the bank, because its effect on the tank Q was not simulated.
- The schematic bank alone reads dnl_lsb = 1.01 at tt (bank_steps with `--schematic`), at the step into bit 5, because its small bits carry area that only the layout's loads take back. The row is judged on the extracted bank.
- The tuning-range bench on the extracted bank was run at tt and ss with the schematic core. ff, and the bank with the drawn QVCO core, were not run here. With the drawn core's own fixed capacitance, range_high at ss will sit below the 4.198 GHz above.
