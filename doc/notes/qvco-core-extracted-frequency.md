# QVCO core: frequency of the extracted core

The first drawn core met core_startup, but it oscillated about 9% lower than its schematic with the same coils and bank stand-in, and its loop gain fell with it.

| Corner | Schematic (GHz) | Extracted (GHz) | startup_gain, schematic | startup_gain, extracted |
|---|---|---|---|---|
| tt | 3.947 | 3.576 | 2.88 | 2.70 |
| ss | 3.962 | 3.581 | 2.34 | 2.20 |
| ff | 3.947 | 3.581 | 3.59 | 3.35 |

The extracted figures are from `signoff run signoff/qvco_core.toml`, the schematic ones from `signoff sim signoff/qvco_core.toml core_start --schematic` at each corner, both with the fixed tank capacitors still in.

## Where the capacitance was

In that extraction each tank node carried about 530 fF and each tap about 575 fF of wiring capacitance (all nets that the node touches). We removed groups of capacitors from a copy of an extracted tt run of core_start and ran the copy again with signoff's .spiceinit. That run was made on an earlier layout and bank stand-in, before the varactor divider's last change and the tap shields (3.601 GHz):

| Capacitors removed | Frequency (GHz) | startup_gain |
|---|---|---|
| none (the extracted core) | 3.601 | 2.73 |
| Magic's metal4-to-metal3 overlap over every MIM (84 aF/um2 of top plate, 1.83 pF in all) | 3.614 | 2.74 |
| every capacitor on the four tank nodes | 3.704 | 2.80 |
| every capacitor on the four taps | 3.768 | 2.92 |
| every parasitic capacitor | 3.975 | 3.11 |

Magic places its cap1 plane (the MIM) after metal5 in the extraction order, so the MIM does not shield its own top-plate metal4 from the bottom-plate metal3. The overlap is then counted once more beside every MIM (270 fF beside each c1). It is an error of the kit's extraction, but it moves the frequency by only 0.4%.

The load was spread out:
- Each tap carried its metal2 track to the other core's coupling capacitors (800 um with its vss shields), the substrate side of the four c1 bottom plates, and 42 fF to cs from the PMOS drain strap across the source stripes. With c1 at 6 pF, the tap's capacitance appears almost whole on the tank.
- Each of the twelve varactor gate nets had about 40 fF besides the counted overlap, which adds to the 0.5 pF coupling capacitor's series branch.
- Each tank node had about 70 fF to vss from its track and risers.

## Changes

The fixed tank capacitors (xcf_*, 0.31 pF a node) were taken out of the schematic and the layout, because the extraction alone adds more than that. The drawing was then changed in four steps, each kept because it raised the extracted frequency:

1. The body and n-well coupling capacitors (xcb_*, xcn_*) are placed in the half whose tap drives them, so the long track to the other core hangs on their far plates (bx_*, px_*) in series with 0.3 or 0.4 pF. Each tap's track now spans only its own half, all four taps share one track height, and the vss shields beside the tap tracks were taken out. The eight coupling tracks cross the block on one common span, so every coupling net carries the same track capacitance.
2. Channel order. The px and bx tracks of one half are driven by the same tap, so they sit at the 1.6 um pitch as a pair, and the four pairs are ordered so that neighbours are a quarter period apart with 4 um between pairs. In the first step the pairs were mixed, and px_ip faced px_in (opposite phases) across 1.8 um with 21.7 fF. The two tank tracks are 4 um apart, and the tank and tap tracks are placed at the top of the channel, nearest the MIM row where most of their risers start.
3. Every MIM stands on the bottom edge of the tap capacitor instead of sharing its centre line, which shortens the risers of the small plates.
4. The MIM row is reordered to c1, cg, the three varactor couplers, c2, cn and cb, so the varactor couplers sit over their gate resistors and next to c1. The tank and gate tracks are shorter, and the tap track is slightly longer.

Every inner net is now labelled on its own track (ct_i and ct_q on their metal3 link), so that build/merged/qvco_core.spice names all nets and the benches can probe xcore.vg1_ip and the like on the extracted core. The merged netlist of the present layout has no net_* name left.

## Results

core_start on the extracted core at tt after each step (`signoff sim ... core_start --corner tt -j 1`, extracted netlist). Step 4 was run from a copy of the core's configuration that points at the schematic it was drawn from, because the varactor bias had changed in the schematic meanwhile.

| Layout | Frequency (GHz) | startup_gain |
|---|---|---|
| before, fixed tank capacitors in | 3.576 | 2.70 |
| step 1 | 3.788 | 3.15 |
| step 2 | 3.837 | 3.09 |
| step 3 | 3.850 | 3.09 |
| step 4 | 3.857 | 3.11 |

The steps were measured against the schematic with a single varactor gate tap at 0.70 vdd. The layout now also draws the varactors in p-wells of their own on vvb with three gate taps (see "QVCO core: varactor p-wells"), and on that layout and schematic the core reads as follows (extracted from `signoff run signoff/qvco_core.toml`, which passes, schematic from `signoff sim ... core_start --schematic`, both without the fixed tank capacitors):

| Corner | Schematic (GHz) | Extracted (GHz) | Difference | startup_gain, schematic | startup_gain, extracted |
|---|---|---|---|---|---|
| tt | 4.216 | 3.834 | -9.1% | 3.01 | 3.08 |
| ss | 4.281 | 3.873 | -9.5% | 2.48 | 2.54 |
| ff | 4.178 | 3.814 | -8.7% | 3.72 | 3.79 |

Over the four steps the extracted frequency at tt rose by 7.9%, but the schematic rose by 7.4% with the fixed capacitors gone, so the difference is still about 9%. The aim of 3% was not reached.

## What is left

We removed groups of capacitors from a copy of the extracted tt run of step 1 (3.788 GHz), as before:

| Capacitors removed | Frequency (GHz) | startup_gain |
|---|---|---|
| every capacitor on the four taps | 3.933 | 3.36 |
| every capacitor on the four tank nodes | 3.891 | 3.23 |
| every capacitor on the eight coupling nets (px_*, bx_*) | 3.881 | 2.89 |
| every capacitor on the twelve varactor gate nets | 3.852 | 3.20 |
| every capacitor on the four PMOS gate nets | 3.841 | 3.24 |

In the extraction of the present layout each tap has 218 to 220 fF besides the c1 overlap (121 fF to vss, mostly the c1 bottom plates and the risers, and 41 fF to cs), each tank node 490 fF with 48 fF of it to vss, and each coupling net 129 to 138 fF. px_ip, the lowest coupling track, carries 1.8 to 3.0 fF more than the other px nets, and its effect on the I/Q error was not simulated.

The next cuts need a new floorplan rather than new tracks:
- The coupling tracks span about 930 um, because the outer halves' coupling resistors and capacitors sit at the far ends of the block. Moving them next to each core's tail would shorten the common span by about a third.
- The 41 fF from each tap to cs lies between the PMOS source and drain stripes, inside the device.
- The c1 bottom plates' substrate capacitance stays on the tap in either orientation of the MIM.

## Tuning range on both extracted blocks

The bank bench was run on the present layout with both drawn blocks from build/merged/ and the rest of the QVCO from its schematic (`signoff sim signoff/zz_ext.toml bank --corner C -j 1`, after `make merged`):

| Corner | range_low (GHz) | range_high (GHz) | band_overlap |
|---|---|---|---|
| tt | 3.434 | 4.210 | 0.37 |
| ss | 3.266 | 4.111 | 0.55 |
| ff | 3.616 | 4.321 | 0.72 |

Every row is met, but range_high at ss is only 11 MHz above its limit of 4.10 GHz. The range has moved down as a whole (range_low at ss is 630 MHz below its limit), so a smaller bank or less varactor coupling could trade low margin for high margin, which we did not try.
