# outbuf: power over its share

Both buffers drew 23.9 mW at tt (outbuf_drive, schematic) against the 18 mW that the power table gives them, which left the IP close to its 36 mW row. We split each buffer's supply by section in a scratch copy of outbuf_drive (tt, schematic, 0.65 V taps, 15 to 20 ns) to see where it went.

| Section | Before, mA | After, mA |
|---|---|---|
| CML stage | 1.59 | 1.59 |
| Preamp | 1.24 | 0.83 |
| Self-biased inverters | 0.45 | 0.46 |
| Second and third inverters | 1.31 | 0.83 |
| Drivers into 100 fF | 1.96 | 1.67 |
| Bias, replica, gain loop, flop | 0.24 | 0.19 |
| One buffer | 6.79 | 5.56 |

The 100 fF loads alone take 0.72 mA an output at 4 GHz. Most of the rest was gate charge, because the drivers (28/10 um) and the third inverters (14/6 um) were sized for a 50 ps edge that nothing needs.

## Change

- Drivers 20/7 um and third inverters 10/4.5 um.
- Preamp 0.8 mA with 0.8 kohm loads, the same 0.64 V switched swing a side.
- CML stage, replica and gain loop unchanged, so the sampler still sees about 0.3 V and 275 ohm.

## Drivers too small at ss

With 16/5.5 um drivers outbuf_drive at tt (schematic) gave 19.8 mW for both buffers, duty 0.496, slope spread 4.6 %, 275 ohm and a smallest toggling swing of 0.08 V, with 90 ps output edges. At ss (schematic) out_p of both buffers, which carries the divider input and the flop clock, never reached 90 % of vdd, so no swing in the toggle search passed. out_n, with only the dummy flop, did. The drivers went back up to 20/7 um.

## Shorter bench

A version of outbuf_drive that held 0.65, 0.45 and 0.9 V taps in one run (50, 30 and 30 ns) took 3.2 CPU minutes at ss against about 6, but its slope spread at ss read 18.1 % where the separate 70 ns runs read 13.1 %. The gain loop settles within 1 % in about 25 ns at tt and more slowly at ss, so the windows were too short, and the bench keeps its separate runs. The bench was later split, see `outbuf-bench-time.md`.

## Matching cost

We estimate the timing sigma of one path from 10 mV gate offsets, one device at a time, scaled by the kit's Vt sigma for each size (Avt near 4.8 mV um for nfets and 3.9 mV um for pfets, read back from its mismatch runs). These are estimates from simulated sensitivities, not a Monte Carlo.

| Device, rising out_p | Before, ps | After (third inverter 8/4.5, driver 16/6), ps |
|---|---|---|
| preamp pair | 0.09 | 0.11 |
| self-biased inverter nfet | 0.46 | 0.68 |
| second inverter pfet | 0.21 | 0.27 |
| third inverter nfet | 0.27 | 0.29 |
| driver pfet | 0.09 | 0.20 |
| one path | 0.59 | 0.82 |

The self-biased inverter's nfet still dominates. Its input edge is near 7 mV/ps, set by the preamp's load and not by the inverter's own gate (halving the inverter did not change its shift per 10 mV), and the weaker preamp made it slower still. I against Q is then about 1.2 ps, or 1.7 deg one sigma from the devices alone, against 0.6 deg. The buffer path's I/Q budget is not met, and the lever left is a faster edge at the first CMOS stage by a second gain stage, which needs its own current.

## Result

outbuf_drive (schematic) with 20/7 um drivers:

| Corner | Both buffers | Duty | Slope spread | Smallest toggling swing | CML amplitude, rout |
|---|---|---|---|---|---|
| tt | 20.8 mW | 0.504 | 4.6 % | 0.06 V | 0.298 V, 275 ohm |
| ss | 17.8 mW | 0.497 | 13.1 % | 0.13 V | 0.274 V, 330 ohm |

This is under 21 mW at tt but above the 18 mW of the power table. ff was not run with this version.
