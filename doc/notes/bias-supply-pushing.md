# supply_jitter: where the QVCO's pushing comes from

The stretch row supply_jitter takes the QVCO's pushing as one dc figure, the frequency change of a QVCO run at vdd + 50 mV against the reference run, with the bias block on the same supply. At ff that figure is about -33 MHz/V, which gives 5 ps where the row allows 3. The bias block's QVCO line moves about 2.2 uA/V with vdd at every corner, so the line was the first suspect.

## Split of the pushing

We held parts of the circuit on a supply of their own at the nominal vdd while the rest moved by 50 mV, and read the frequency over 20 to 24 ns. The runs are scratch copies of the model bench's supply run at commit a89fb54 (extracted QVCO core and bank, folders under /tmp, not kept), run for 24.5 ns as the reference run is, since the 7 ns run still creeps with the class-C gate bias.

| Held at nominal vdd | tt (MHz/V) | ss | ff |
|---|---|---|---|
| nothing | -15.8 | -7.4 | -34.5 |
| the bias block's QVCO line | -11.5 | -4.2 | -28.3 |
| the whole bias block (line, vbp, vbb) | -35.5 | -33.6 | -42.9 |
| the core's varactor gate bias divider | | | +11.5 |
| the divider and the QVCO line | | | +16.3 |

- The line gives -4.3, -3.2 and -6.2 MHz/V. A line that did not move with vdd at all would leave ff near -28 MHz/V, about 4.3 ps, so the row can't be met on the line.
- vbp, which is 0.278 vdd, moves the class-C gate bias with the supply and takes off 15 to 29 MHz/V. Its share differs from corner to corner by a factor of two, so a steeper vbp can't cancel ff without overshooting ss.
- The varactor gate bias divider inside the core (vb1 to vb3 and vvb, ratios of vdd) gives about -46 MHz/V at ff. With it held, ff moves the right way by 11.5 MHz/V. This is where the row is decided, and it lies in the varactor region of the core.

The line's path to the tails is also filtered, by the 30 kHz low-pass in the bias block's QVCO leg and now by the tail gate filter (`bias-tail-gate-filter.md`), whose gate capacitance is to the tails' source. At the row's tones of 100 kHz to 50 MHz the line's dc sensitivity is therefore mostly absent, while the model applies it in full.

## Attempts

Each attempt is judged with the model bench at tt, ss and ff, extracted QVCO core and bank. The kept design is a89fb54 with the tail gate filter (runs r14_a1_tt, r14_a1_ss, r14_a1_ff), which read 2.23, 1.21 and 4.96 ps (pushing -12.6, -6.4 and -32.4 MHz/V).

| Attempt | Change | supply_jitter_pp_ps tt, ss, ff | pushing (MHz/V) | Runs | Source | Outcome |
|---|---|---|---|---|---|---|
| 1 | the QVCO line made flat at dc: a steal from gq of (vdd - vgs) / 88 kohm, mirrored from an NMOS diode, and half a copy more in the leg to keep 20 uA | 1.13, 0.87, 3.72 | -6.4, -4.6, -24.1 | r14_s1_tt, r14_s1_ss, r14_s1_ff on a89fb54 with `ip/bias.spice` changed, not committed | model, extracted | reverted, misses at ff |

In attempt 1 the line moved +0.2, +1.8 and -0.4 uA/V at tt, ss and ff (scratch dc sweeps of the bias block against a copy of the QVCO's diode), and carried 20.31, 21.56 and 20.16 uA. The rest of the model bench held: jitter 0.244, 0.244 and 0.255 ps, cold start 17.33, 17.68 and 18.45 us, relock at 125 C 300, 294 and 248 ns. As the split predicts, ff kept some -24 MHz/V of the core's own.

## What it would take

Two scratch variants of the supply run at ff, on attempt 1's netlist, show where the rest lies (settled frequency over 20 to 24 ns, not model bench figures).

- The tail mirror at l=1 (xmt at w=680 and the diode at w=4, so the ratio holds) took the pushing from -27.0 to -16.9 MHz/V, because the tails' drains follow the tank's common mode and their current moves with the vdd across them. If the model's figure scales as attempt 1's did, that is near 2.3 ps. It is not done here: the tails' gate area grows fourfold, the 20 uA line then needs some 800 ns to bring 12 pF down from vdd at start-up, and the ctrl's START wait is 320 ns. It needs a start boost on the line or a wait that grows with it.
- The varactor gate bias divider held at nominal vdd gave +11.5 MHz/V, a swing of 46 MHz/V. A divider that does not follow vdd, or follows vctrl's own reference, would settle the row at every corner. That divider belongs to the varactor region of the core.

The row stays open with 4.96 ps at ff on the kept design and 3.72 ps as the best attempt.
