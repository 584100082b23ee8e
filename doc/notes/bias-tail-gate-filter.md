# qvco_core: low-pass on the tail gates

The QVCO mirrors its 20 uA bias line 150 times into the two tails, so the noise of everything on the line reaches the tail current in full. After the bias block's QVCO leg got its own 30 kHz filter, two sources were left above the QVCO's own term (`bias-noise-operating-point.md`): the core's mirror diode xmd and the bias block's output device xoq. Neither can be filtered in the bias block, because xoq is the last device on the line and xmd sits inside the core.

## Design

The tail gates now have a net of their own (tgate), fed from the diode node ibias through xrf, 370 kohm of res_xhigh_po. With the tails' 3 pF of gate capacitance this gives a pole near 140 kHz, well under the loop bandwidth of 5 to 7 MHz, where the bias term is largest. The gate capacitance is to the tails' own source, so above the pole the tails' vsg does not follow vdd ripple.

At start-up the line must still settle through the diode. xbf, an NMOS 2 um wide, shorts xrf while the core is off and for 190 to 360 ns after enable, over the corners and crossings. Its gate byp is driven by an inverter (xbp, xbn) on the timer node en_slow, which rises through xre (300 kohm, from en) into xce (1.8 pF) and is pulled to vss at once by xpe when en falls. The bypass gate therefore stays at vdd while the line comes down from vdd with the bias, and falls within 6 to 21 ns once the timer crosses the inverter's threshold. An earlier bypass, whose gate decayed from vdd from the moment of enable, left the tail gates on the filter at ss and -40 C (`qvco-reset-start.md`). Every device is in the free part of the MIM row between the two cores, and the three nets tgate, en_slow and byp have their own tracks (`layout/qvco_core.tcl`, proc tail_filter).

| Device | Size | Purpose |
|---|---|---|
| xrf | res_xhigh_po_0p35, l=50 | filter resistor, ibias to tgate |
| xbf | nfet_01v8 w=2 l=0.15 | bypass of xrf |
| xbp, xbn | pfet_01v8 and nfet_01v8 w=0.42 l=1 | inverter from en_slow to the bypass gate byp |
| xpe | nfet_01v8 w=1 l=0.15 | resets en_slow while the core is off |
| xre | res_xhigh_po_0p35, l=40 | timer resistor, en to en_slow |
| xce | cap_mim_m3_1 30 x 30 | timer capacitor, 1.8 pF |

## Bias deck

The model bench's bias deck (`bench/model/bias.sp`) used to load the line with a copy of the diode and 30 fF. It now loads it with the whole QVCO (core, banks and coils), off in the start-up transient and on at the noise run's operating point, where the bypass is open. The noise is read at the tail gates and referred to the line by the line's dc gain to those gates (about 10 kohm at tt), so the filter stays in the spectrum. Referred by the noise run's own input transfer, the pole would be divided out again.

The start time is read on a copy of the diode whose gate follows tgate through a controlled source, since the line current itself reaches 90 % while the tail gates are still slewing. With the old diode-only load the deck read 68, 109 and 49 ns at tt, ss and ff. The new deck on the old extracted core (scratch copies with the model bench's own netlists of 4984f20, not kept) reads 152, 212 and 106 ns, because the 20 uA of the bias output must also move the tails' 3 pF from vdd. The figure the model used before was therefore short by 60 to 100 ns. On the new core the deck reads 167, 243 and 113 ns, so the filter and its bypass add 15, 31 and 7 ns. At ss the QVCO then starts about 265 ns after reset, inside the ctrl's START wait of 320 ns but with less than the twofold margin that the wait was sized for.

The same copies give the old core's spectrum, read at the line, which credits the tail gates' own pole. In the model on the 4984f20 parameter files it gives a bias term of 0.134, 0.094 and 0.173 ps at tt, ss and ff, still above the QVCO's own.

## Failure on the way: a filter capacitor slowed the start

The first version put a 1.8 pF MIM from tgate to vdd beside the tails' gates, for a pole near 80 kHz. Scratch copies of the new bias deck on the schematic core gave a bias start of 284, 376 and 209 ns at tt, ss and ff, against 148, 224 and 100 ns without that capacitor.

- Cause: while the bias starts, the bypass is closed, so the line carries every capacitor on the tail gates. The line swings 1.3 V from vdd on the 20 uA of xoq, and 4.8 pF takes about 300 ns to slew. At ss that is over the ctrl's START wait of 320 ns.
- Fix: the capacitor was taken out and the resistor made longer (l=50 instead of 40). The model estimate at tt with 370 kohm on 3 pF was 0.043 ps from the tt parameter file, against 0.023 ps with the capacitor, both far under the QVCO's own term.

## Enable transient

A scratch start run at tt (the model bench's start deck on the schematic core and bias block, 900 ns from a cold enable, not kept) shows the tail gates 22 mV low at 50 ns, from the tails' turn-on and the oscillation's start, and within 0.6 mV of their final level at 150 ns, while the bypass still holds. They then drift by 0.2 mV up to 900 ns as the bypass opens, which moves the tail current by about 0.15 % and the frequency by some 0.1 MHz at tt.

## Attempts

| Attempt | Change | jitter_bias_ps tt, ss, ff | Run and commit | Source | Outcome |
|---|---|---|---|---|---|
| 1 | xrf 300 kohm and a 1.8 pF MIM on tgate, with the first bypass | not run on the model bench | scratch copies of the bias deck (not kept) | schematic core | dropped, the bias start reached 376 ns at ss |
| 2 | xrf 370 kohm on the tails' own gates, with the first bypass | 0.019, 0.013, 0.027 (0.198, 0.142, 0.249 before) | r14_a1_tt, r14_a1_ss, r14_a1_ff, a89fb54 | model, extracted | kept |

## Results

Model bench, extracted QVCO core and bank. Before: commit 4984f20 (runs r14_base_tt, r14_base_ss, r14_base_ff2 under /work/runs/wt_bias). After: commit a89fb54 with the tail filter (runs r14_a1_tt, r14_a1_ss, r14_a1_ff). Random jitter is an estimate from simulated sensitivities and device noise.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| jitter_ps | 0.316 | 0.244 | 0.285 | 0.246 | 0.360 | 0.254 |
| jitter_bias_ps | 0.198 | 0.019 | 0.142 | 0.013 | 0.249 | 0.027 |
| jitter_qvco_ps | 0.072 | 0.055 | 0.059 | 0.050 | 0.070 | 0.050 |
| jitter_pump_ps | 0.067 | 0.067 | 0.086 | 0.086 | 0.057 | 0.057 |
| jitter_sampler_ps | 0.045 | 0.045 | 0.057 | 0.057 | 0.042 | 0.042 |
| jitter_filter_ps | 0.022 | 0.022 | 0.029 | 0.029 | 0.018 | 0.017 |
| jitter_ref_ps | 0.221 | 0.221 | 0.215 | 0.215 | 0.239 | 0.237 |
| bias_settle_s (ns), see above | 68 | 167 | 109 | 243 | 49 | 113 |
| cold_start_us | 16.85 | 16.94 | 17.17 | 16.66 | 18.74 | 19.60 |
| relock_ns at 125 C | 300 | 244 | 292 | 236 | 254 | 314 |
| supply_jitter_pp_ps | 2.19 | 2.23 | 1.28 | 1.21 | 5.46 | 4.96 |

The QVCO's own term fell too. The QVCO noise deck holds the bias block and the core's diode, and their low-frequency noise reached the tank through the tails, so it set part of the tank noise's flicker corner (18.0 MHz before and 9.4 MHz after at tt, 3.8 and 1.9 MHz at ss).

## Cold start at ff

The cold start at ff went from 18.74 to 19.60 us, with 8 of 40 starts locked on a neighbour of the nearest code against 1 of 40 before. The re-extracted core runs about 0.7 MHz lower at every code at ff, from the two new tracks and the channel moved 3.2 um down. The model run on the new ff parameter file with its bias start set to 49 ns, 80 ns, 150 ns and 200 ns gives 20.17 to 20.20 us, and the old file gives 18.22 to 18.74 us over 49 to 200 ns. The row therefore sits on the search's resolution at ff, not on the bias start, and a band shift of a fraction of a MHz decides it (the open item on the search's resolution).

## Other benches on the new core

Every figure below is from the extracted QVCO core and bank at a89fb54, through signoff (runs under /work/runs/wt_bias). The figures before are the CI run's of 971611b, except the startup gain at tt and ff, which comes from `qvco-start-search-kick.md`.

| Row | tt | ss | ff | Before | Run |
|---|---|---|---|---|---|
| core_startup (qvco_core) | 3.083 | 2.541 | 3.788 | 3.08, 2.54, 3.79 | r14_core_a1, SIGNOFF PASS with DRC, LVS and extraction |
| startup_gain_ss (qvco_start) | 2.954 | 2.483 | 3.717 | 2.94, 2.48, 3.71 | r14_a1_qstart_tt, _ss, _ff |
| body_forward_bias at 125 C (qvco_start) | 0.189 V | 0.159 V | 0.239 V | 0.189, 0.164, 0.240 | the same runs |
| oxide_peak_v (oxide) | 1.817 V | 1.725 V | 1.906 V | 1.816, 1.725, 1.905 | r14_a1_oxide_tt, _ss, _ff |
| power at tt (loop, whole transistor loop) | 34.53 mW | | | 34.23 | r14_a1_loop_tt |
| lock_start (loop) | 81.8 ps | 80.4 ps | 83.1 ps | 82.1, 80.4, 80.7 | r14_a1_loop_tt, _ss, _ff |
| lock (loop) | 0.61 ps | 0.56 ps | 0.77 ps | 0.61, 0.57, 0.84 | the same runs |
| agreement (loop) | 4.9 % | 9.3 % | 4.3 % | 4.3, 8.5, 6.9 | the same runs |
| transistor_loop_share (loop) | 0.91 | 0.82 | 0.91 | 0.98, 0.90, 0.89 | the same runs |

The new devices carry no dc current, and no loop run was made on 4984f20, so the 0.3 mW of power against the CI run is not traced to this change. With one deck at a time the loop bench took 13.2, 13.1 and 19.9 CPU minutes at tt, ss and ff, against 14.1, 13.2 and 19.1 in the CI run. Its settling run, which has no QVCO core, took 6.4 CPU minutes at ff against 2.8 in an earlier run on this machine, so the machine's load decides these times more than the core's five new devices. The model bench's bias deck now takes 2.2 to 4.1 s of ngspice time a corner instead of 0.4 to 0.6 s, within the scatter of the bench's 2.1 to 3.6 minutes. The bias block itself did not change, so bias_op was not run again.
