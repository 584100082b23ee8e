# QVCO core: frequency of the extracted core

The drawn core meets core_startup, but it oscillates about 10% lower than its schematic with the same coils and bank stand-in. The loop gain falls with it.

| Corner | Schematic (GHz) | Extracted (GHz) | startup_gain, schematic | startup_gain, extracted |
|---|---|---|---|---|
| tt | 3.947 | 3.576 | 2.88 | 2.70 |
| ss | 3.962 | 3.581 | 2.34 | 2.20 |
| ff | 3.947 | 3.581 | 3.59 | 3.35 |

The extracted figures are from `signoff run signoff/qvco_core.toml`, the schematic ones from `signoff sim signoff/qvco_core.toml core_start --schematic` at each corner.

## Where the capacitance is

In the extracted netlist each tank node carries about 530 fF and each tap about 575 fF of wiring capacitance (all nets that the node touches). We removed groups of capacitors from a copy of an extracted tt run of core_start and ran the copy again with signoff's .spiceinit. That run was made on an earlier layout and bank stand-in, before the varactor divider's last change and the tap shields (3.601 GHz):

| Capacitors removed | Frequency (GHz) | startup_gain |
|---|---|---|
| none (the extracted core) | 3.601 | 2.73 |
| Magic's metal4-to-metal3 overlap over every MIM (84 aF/um2 of top plate, 1.83 pF in all) | 3.614 | 2.74 |
| every capacitor on the four tank nodes | 3.704 | 2.80 |
| every capacitor on the four taps | 3.768 | 2.92 |
| every parasitic capacitor | 3.975 | 3.11 |

Magic places its cap1 plane (the MIM) after metal5 in the extraction order, so the MIM does not shield its own top-plate metal4 from the bottom-plate metal3. The overlap is then counted once more beside every MIM (270 fF beside each c1). It is an error of the kit's extraction, but it moves the frequency by only 0.4%.

The real load is spread out:
- Each tap carries its metal2 track to the other core's coupling capacitors (800 um with its shields, see "QVCO core layout: unequal tap capacitance"), the substrate side of the four c1 bottom plates, and 42 fF to cs from the PMOS drain strap across the source stripes. With c1 at 6 pF, the tap's capacitance appears almost whole on the tank.
- Each of the twelve varactor gate nets has about 40 fF besides the counted overlap, which adds to the 0.5 pF coupling capacitor's series branch.
- Each tank node has about 70 fF to vss from its track and risers.

## Consequence

The lowest band that each corner uses will move once the top level simulates the extracted core. The 10% in frequency is about 22% of the tank's capacitance, or 0.5 pF on each tank node at tt. That is more than the fixed tank capacitor (0.31 pF at 12.32 um). In bank codes it is about 30 (16.8 fF a side per code), which tt (code 38) and ff (code 54) still have below their present band, but ss (code 25) does not. This is an estimate from the frequency ratio, and no top-level run with the extracted core was made.

The retune (a smaller fixed or tap capacitor, less varactor coupling, or shorter tap tracks) was not tried, because it moves the start-up gain and the tuning range that the top level holds.
