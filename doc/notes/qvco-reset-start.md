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
- bias: the buffer line's compensation capacitor xbc is 0.5 pF (15.5 um MIM) in place of 1 pF, so bg slews about 1.8 times faster. In scratch runs of the bias block alone (not kept) the buffer current reaches 90 % of its final value 194, 210 and 163 ns after bias_en at tt, ss and ff, 301 ns at ss and -40 C and 121 ns at ff, 125 C and 1.71 V, against 347, 366, 295, 554 and 200 ns with 1 pF. The price is phase margin in the OTA's loop: a 0.5 uA step into bs overshoots the buffer current by 18 to 33 % over those corners, against 6 to 19 % with 1 pF. The operating point is the same as before, since only a capacitor changed.
- Layout: the inverter sits in the MIM row left of the bypass, its PMOS over its NMOS, with one new track (byp) and en_slow in the place of enb_slow. The core stays 935.3 x 190.9 um. DRC and LVS pass, and core_startup reads 2.547 at ss and 3.796 at ff as before (`signoff run signoff/qvco_core.toml`, SIGNOFF PASS on the working tree of the fix).

## Attempts

| Attempt | Change | Figure | Run | Outcome |
|---|---|---|---|---|
| 1 | bypass held at vdd by the inverter, xbf w=2 | tank at 280 ns, i at 583 ns after vco_en, ss and -40 C | a1_sch_sscold, schematic core | kept, buffers still late |
| 2 | OTA tail boost by an nfet from bt on fast, w=1 l=1 | bg overshot to 0.25 V, 147 uA into each buffer at ss and -40 C | bias block alone, scratch | dropped |
| 3 | the same, w=0.42 l=4 | buffer current at 250 to 300 ns at ss and -40 C | bias block alone, scratch | dropped, slower than needed |
| 4 | the same, w=0.42 l=2 | i at 309 ns at ss and -40 C (schematic core, a2_sch_ss), 322.8 ns on the extracted core | CI run of 80b74e8 | dropped, see below |
| 5 | 24 kohm from bt, switched by an nfet on fast | buffer current at 230 ns at ss and -40 C | bias block alone, scratch; CI run of e8d2b41 | dropped, see below |
| 6 | no boost, xbc 0.25 pF | buffer current at 175 ns at ss and -40 C, i at 323.4 ns; small-signal overshoot 29 to 43 % | bias block alone and ext2 runs | dropped for the phase margin |
| 7 | no boost, xbc 0.5 pF | buffer current at 301 ns at ss and -40 C; overshoot 18 to 33 % | bias block alone, ext3 runs | kept |

The CI run of 80b74e8 (attempt 4) ended SIGNOFF FAIL. The loop bench's fit deck at ff (code 24, vctrl 0.95 V) found no operating point in ngspice's HSPICE mode: gmin stepping, source stepping and the transient fallback all failed, so the loop rows had no value at ff. The same deck, copied with the run's netlists, converged by source stepping to the same figures (period 3.002691 ns, vctrl 0.9535 V) with either the boost device or the new core taken out, so it tips on small changes, as the buffer line's convergence note found (`bias-buffer-line-convergence.md`). That note also found that a MOSFET on the OTA's tail node kept the mode from converging. More Newton iterations, more source steps or more gmin steps did not help, and a 1 Tohm shunt on every node converged to another state with vctrl at 0.35 V.

Attempt 5 put the switch behind its own resistor, and that fit deck then converged, but the CI run of e8d2b41 ended SIGNOFF FAIL too: the free-running transistor deck at ff fell back to the transient operating point, which lost the held vctrl, and the bench stopped with "the transistor run would start at vctrl = 1.666 V". That deck converged by source stepping with the boost taken out. Any boost on the tail node changes the circuit that source stepping ramps, since fast is high while the supply is low, so the boost was dropped for a smaller capacitor, which leaves the operating point exactly as it was. Copies of every loop deck of that run at tt, ss and ff with the boost taken out (fit, free-running transistor, transistor, settling, buffer and reference decks) found their operating points as in the run, the ff free-running transistor deck by source stepping.

A maximum time step of 50 ps instead of 20 ps was tried to cut the bench's time and was no faster, so the deck keeps 20 ps.

## Results

reset_start on the extracted core and bank at every sign-off corner at its own temperature and at the four crossings of `bench/crossings.toml`, as `make reset_start_corners` runs it (run folders under /work/runs/rs/ext3, on the sources of a99a483):

| Corner | i runs after vco_en | Tank |
|---|---|---|
| tt, 27 C | 207.6 ns | 3.745 GHz |
| ss, 125 C | 226.2 ns | 3.564 GHz |
| ff, -40 C | 174.3 ns | 3.889 GHz |
| ss, -40 C, 1.71 V (the row) | 330.2 ns | 3.606 GHz |
| ff, 125 C, 1.71 V | 128.8 ns | 3.806 GHz |
| tt, slow passives | 268.4 ns | 3.613 GHz |
| tt, fast passives | 155.1 ns | 3.853 GHz |

Every corner runs before the first search window. At ss and -40 C the margin is 54 ns, and i runs 10 ns after ctrl reads seq_ok at the end of its 320 ns START wait. The Q buffer's flop holds its state while the buffers are on and the QVCO has not started, so seq_ok can read high there, and that read does not show that the QVCO runs. The margin stands in `signoff/pending` (bias_start_margin).
