# Outputs dead at ss and -40 C at the bands that hold 4 GHz

At slow transistors and passives, -40 C and 1.71 V the CMOS outputs i, ib, q and qb did not toggle at all at the bands between 3.87 and 4.15 GHz, so the IP gave no clock there and the band search, which reads code 16 after code 32, would end in FAIL. The crossing bench of the buffer had driven it from ideal taps of 0.40 V a side and up, where it still toggled, and never at the tap swing that the QVCO gives at this crossing (0.30 to 0.36 V a side).

## What was seen

`output_edges` (the whole top level, bias on from the operating point, vctrl held at vmid by the preset, 20 ns of settling and 32 tank cycles) on commit c3580c5 at ss and -40 C:

| Code | Tank | i, ib, q, qb | Rises past 90 % of vdd |
|---|---|---|---|
| 9, nearest 4.000 GHz at vmid | 3.987 GHz | -0.04 V to peaks of 0.34 to 0.37 V | 0 of 32 |
| 16 | 3.874 GHz | -0.04 V to peaks of 0.63 to 0.66 V | 0 of 32 |

The tank swings normally. Inside the I buffer (scratch run of the same top level at code 9, 40 to 60 ns) the preamp switched only 0.48 V a side, the first self-biased inverter swung 0.33 to 1.09 V, the third 0.38 to 1.79 V, and i never rose above 0.36 V.

## Cause

Two things were short at this crossing, and each alone stops the outputs.

- The bias block gave each buffer 13.7 uA, 31 % under its design value. Its constant-gm current goes as 1/(mu R^2), and both the cold mobility and the high resistor corner lower it. The preamp's swing is that current times a res_high_po load, so it fell with 1/(mu R).
- The 20/7 um drivers are too weak at ss and -40 C. On ideal taps of 0.35 V a side at 4.1 GHz (scratch copies of `outbuf_drive` with ideal bias currents) i peaked at 1.39, 1.49, 1.53 and 1.55 V with 17, 20, 25 and 30 uA, against 1.539 V for 90 % of vdd. The driver input swung rail to rail from 25 uA on, and the driver still did not finish its rise within the half period.

## Fix

The bias block has a buffer line. A small OTA forces na, the gate voltage of the constant-gm core's reference device, across 37.8 kohm of res_high_po through a PMOS, and a copy of that PMOS feeds a diode copy of xn1 and xk1 from which the two buffer outputs mirror at 1:1. na moves by 27 mV over tt, ss, ff and the two crossings, so the buffers' current goes as 1/R and the preamp swing holds. The QVCO, pump and helper outputs are unchanged. We chose na over vbp (a share of vdd) and vdd - vref, which follow vdd and, scaled from the same op runs' voltages and resistance, would give 17.3 and 16.3 uA at ss and -40 C.

| Point | Constant-gm (before) | Buffer line |
|---|---|---|
| tt | 20.4 uA | 19.9 uA |
| ss | 21.1 uA | 16.5 uA |
| ff | 20.8 uA | 24.1 uA |
| ss, -40 C | 13.7 uA | 18.4 uA |
| ff, 125 C, 1.71 V | 32.5 uA | 22.3 uA |

These are scratch op runs of the bias block alone (schematic). The line settles to 95 % 62 to 182 ns after bias_en at ff and ss, with up to 25 % of overshoot at ff, before the QVCO has started. By design it draws about 45 uA whenever bias_en is high, standby included. The OTA's tail and pair were changed afterwards so that ngspice's HSPICE-compatible mode converges (`bias-buffer-line-convergence.md`), with the same currents to 0.1 %.

The buffer changed in three places:

- preamp load 0.69 to 0.98 kohm (res_high_po l=4.8 um) and tail 40 to 32 times the reference, 0.64 mA, for the same swing on less current;
- drivers 26/9 um in place of 20/7 um, the same ratio, so the duty stays centred;
- nothing else, so the CML stage, the gain loop and the flop are as they were.

Scratch copies of `outbuf_drive` at ss and -40 C, 0.35 V taps a side and 4.1 GHz, ideal bias currents unless named:

| Buffer | Bias | i peak | Duty | Both buffers at tt, about 20 uA |
|---|---|---|---|---|
| before | bias block, 13.7 uA | 0.61 V | none | 21.36 mW |
| drivers 26/7 um | 20 uA | 1.67 V | 0.53 | duty 0.60 at ss and 0.57 at tt |
| drivers 26/9 um | 20 uA | 1.65 V | 0.48 | 22.25 mW |
| drivers 26/9 um | 17.4 uA | 1.59 V | 0.45 | |
| drivers 26/9 um, 0.98 kohm load | 17.3 uA | 1.65 V | 0.48 | 22.18 mW |
| drivers 24/8.4 um, 0.98 kohm load | 17.3 uA | 1.61 V | 0.47 | 21.92 mW |
| chosen, tail 32 times | 18.5 uA | 1.65 V | 0.49 | 21.66 mW |
| chosen | buffer line | 1.65 V | 0.49 | 21.83 mW |

The chosen buffer also gives 1.64 V and a duty of 0.49 at 4.15 GHz with 0.30 V taps.

## Results

`output_edges` at ss and -40 C on the repaired top level (commit 07fb16d) counts all 32 rises and falls of every output at code 9 (3.986 GHz) and code 16 (3.874 GHz), and on c3580c5 it missed all 32 rises of every output at both codes. A scratch sweep of the same deck with vctrl held by a source counted every edge at each code from 0 to 16 at 0.85 V (4.147 to 3.874 GHz), at code 0 and 1.0 V (4.156 GHz) and at code 16 and 0.51 V (3.849 GHz). The outputs peaked at 1.60 to 1.68 V, 94 to 98 % of vdd, the lowest at the highest frequency.

Single-bench runs at the sign-off corners, schematic buffers and bias, extracted QVCO core and bank where the bench has them:

| Row | Before (CI run of f713611) | After |
|---|---|---|
| toggle_swing, tt, ss, ff | 0.06, 0.08, 0.05 V | 0.05, 0.08, 0.05 V |
| slope_regulation, tt, ss, ff | 5.5, 12.8, 11.9 % | 5.4, 13.4, 13.8 % |
| detector_charge, tt, ss, ff | -1.8, -11.3, +10.7 % | -1.8, -11.3, +10.7 % |
| iq_error_out, 16 samples at tt | -2.77 to +2.19 deg | -2.53 to +2.38 deg |
| iq_sigma_out, 16 samples at tt | 1.54 deg | 1.56 deg |
| power at tt, loop bench | 34.76 mW | 35.06 mW |

slope_regulation lost 1.9 points at ff, where the buffers now get 16 % more current for their peak detector followers.

## Benches that copied the pump from the buffers' outputs

`detector_gain` and `spur` fed some of their pump copies from ibias_obi and ibias_obq, which until now copied the same device as ibias_pump. With the buffer line those copies got 16.5 uA at ss, and detector_charge read -15.2 % at ss and +12.6 % at ff. Each pump copy in both decks now takes the pump output of a bias block of its own, as the IP's pump does, and the figures are back to those of the CI run.

## Left open

`outbuf_drive` at ss and -40 C still stops at its first step. The 0.40 V step, read 2 ns after the swing ramp while the self-bias settles, gives a duty of 0.444 to 0.455 against 0.45 (`make crossings` on bfa8b9b, the circuits of 07fb16d). The steps from 0.32 to 0.20 V toggle rail to rail at a duty of 0.49 to 0.54, and at 0.65 V taps the duty is 0.461 with 73 and 63 ps edges. `signoff/pending` keeps the crossing open with these figures.
