# Start after reset at ss, -40 C and 1.71 V

After reset ctrl raises bias_en as it leaves IDLE and vco_en, div_en and preset two clk cycles (16 ns) later, with the bank at START's code 32. The bias, the QVCO and the buffers must then start within START, because the first search window opens 384 ns after vco_en and counts the divided clock.

## Failure

The bench `reset_start` runs that sequence on the whole top level (extracted QVCO core and bank, the other blocks as schematics, 100 fF on each output). A 2 uA, 50 ps current pulse into one tap every 20 ns stands for noise. The figure is the time from vco_en to the first rise of i past 90 % of vdd from which i toggles rail to rail every tank cycle for 32 cycles.

On e2efb14 it read 939 ns at ss, -40 C and 1.71 V (run base_sscold under /work/runs/rs, 22.7 CPU minutes). Two starts were too slow.

- The tail gates. The bypass xbf of the tail-gate filter was a minimum NMOS whose gate enb_slow decayed from vdd through 300 kohm and 1.8 pF from the moment of enable. The line ibias starts from vdd with the bias, and at ss and -40 C the bypass gate stood less than an NMOS threshold above the line while the line was still high, then fell further. The tail gates were left on the filter's 370 kohm and 3 pF (1.1 us), and the QVCO started only near 950 ns.
- The buffers. The buffer line's OTA holds bg at vdd while off and slews it down on its own tail current of about 3 uA into xbc and the gates of xbp and xbq, about 1.7 pF. The buffers draw nothing until bg is within some 50 mV of its final level, 1.2 V lower at ss and -40 C. In scratch runs of the bias block alone (not kept) the buffer current appeared 330, 350, 300, 200 and 570 ns after bias_en at tt, ss, ff, ff at 125 C and 1.71 V, and ss at -40 C. With the bypass mended alone, the tank ran 280 ns after vco_en at ss and -40 C but i stayed high until 583 ns (schematic core, run a1_sch_sscold).

The benches before missed it. The model's bias deck reads the bias start at tt, ss and ff only. qvco_start and output_edges turn the bias on in the operating point, so neither sees the bias line, the tail-gate filter and the buffer line come up together at -40 C.

## Fix

- qvco_core: xbf is 2 um wide and its gate byp is driven by an inverter (xbp, xbn, l=1) on the timer node en_slow, which rises from vss through xre (300 kohm, from en) and xce (1.8 pF) and is reset at once by xpe when the core turns off. The bypass gate stays at vdd until the timer crosses the inverter's threshold and then falls within 6 to 21 ns, 262, 355, 189, 336 and 203 ns after enable at tt, ss, ff, ss at -40 C and ff at 125 C and 1.71 V (scratch runs of the timer alone, not kept). While it is on, the tail gates follow the line within a few millivolts. After it opens, the filter is the same as before.
- bias: xbtf (nfet w=0.42 l=2), gated by the start pulse fast, adds about twice the OTA's tail current while the pulse lasts, so bg slews about three times faster. The buffer current then appears about 200 ns after bias_en at ss and -40 C, 150 at tt and 100 at ff. xbtf is off in the operating point and after the pulse, so every settled figure is unchanged.
- Layout: the inverter sits in the MIM row left of the bypass, its PMOS over its NMOS, with one new track (byp) and en_slow in the place of enb_slow. The core stays 935.3 x 190.9 um. DRC and LVS pass, and core_startup reads 2.547 at ss and 3.796 at ff as before (`signoff run signoff/qvco_core.toml`, SIGNOFF PASS on the working tree of the fix).

## Attempts

| Attempt | Change | Figure | Run | Outcome |
|---|---|---|---|---|
| 1 | bypass held at vdd by the inverter, xbf w=2 | tank at 280 ns, i at 583 ns after vco_en, ss and -40 C | a1_sch_sscold, schematic core | kept, buffers still late |
| 2 | OTA tail boost by an nfet on fast, w=1 l=1 | bg overshot to 0.25 V, 147 uA into each buffer at ss and -40 C | bias block alone, scratch | dropped |
| 3 | the same, w=0.42 l=4 | buffer current at 250 to 300 ns at ss and -40 C | bias block alone, scratch | dropped, slower than needed |
| 4 | the same, w=0.42 l=2 | i at 309 ns at ss and -40 C | a2_sch_ss, schematic core | kept |

A maximum time step of 50 ps instead of 20 ps was tried to cut the bench's time and was no faster, so the deck keeps 20 ps.

## Results

reset_start on the extracted core and bank at every sign-off corner at its own temperature and at the four crossings of `bench/crossings.toml`, as `make reset_start_corners` runs it (run folders under /work/runs/rs/ext, on the sources of the fix before two comments were reworded):

| Corner | i runs after vco_en | Tank |
|---|---|---|
| tt, 27 C | 151.2 ns | 3.751 GHz |
| ss, 125 C | 210.7 ns | 3.574 GHz |
| ff, -40 C | 94.4 ns | 3.882 GHz |
| ss, -40 C, 1.71 V (the row) | 322.8 ns | 3.599 GHz |
| ff, 125 C, 1.71 V | 119.3 ns | 3.809 GHz |
| tt, slow passives | 184.1 ns | 3.614 GHz |
| tt, fast passives | 121.4 ns | 3.848 GHz |

Every corner runs before the first search window. At ss and -40 C the margin is 61 ns, and i runs a few nanoseconds after ctrl reads seq_ok at the end of its 320 ns START wait. The Q buffer's flop holds its state while the buffers are on and the QVCO has not started, so seq_ok can read high there, and that read does not show that the QVCO runs. The margin stands in `signoff/pending` (bias_start_margin).
