# vctrl window at the crossings: vmid off by up to 86 mV

## Seen

`make crossings` at commit 3c59b80 (run folder `/work/runs/wt_cross/crossings_3c59b80`, schematic of the bias block and the window) read the window's trip points far from the model's edges at two crossings:

| Crossing | vmid (V) | high_error_mv | low_error_mv |
|---|---|---|---|
| ss_cold | 0.766 | -68.4 | -48.2 |
| ff_hot_low | 0.896 | +39.0 | +30.0 |
| tt, slow passives | 0.834 | -12.2 | -7.4 |
| tt, fast passives | 0.865 | +13.0 | +11.2 |

The rows window_high_error and window_low_error allow 20 mV. The comparator itself did what it was drawn for. Both trip points sat within 3 mV of vmid + 0.18 (vdd - vmid) and 0.60 vmid, so the whole error came from vmid.

## Cause

vmid was 0.372 vdd from a resistor divider plus 1.5 times the constant-gm current into the divider's 6 kohm. The injected part grows by a factor of about 1.7 from -40 to 125 C, because the constant-gm current times a poly resistor goes as one over mobility and resistance. At the specification's corners this was used on purpose. ss is hot at 1.71 V and ff is cold at 1.89 V, so the temperature term cancels the divider's 5 % supply error. The crossings break that pairing. ss_cold and ff_hot_low are both at 1.71 V, so the supply term is low at both while the temperature term is low at one and high at the other.

## Fix

vmid now has its own generator, and the old divider and injection only set vbb (node vt inside the block), so vbb is unchanged to within 0.1 mV at every point. The new vmid is a 49.6 kohm resistor from the switched supply and a 3 kohm resistor to the gates of two copies of xn1, each fed by a copy of xp1. The gate voltage of the constant-gm device sits near its zero-temperature-coefficient point and moves 0.73 to 0.78 V over all seven points, and a 0.057 share of vdd mixed into it brings vmid to 0.845 V at tt. The preset sees 4.5 kohm at tt, against 6.1 kohm before (a 10 uA step into vmid, scratch runs `rout_new` and `rout_old`).

What is left is set by the resistor corner. The constant-gm current moves by 25 % between the slow and fast passives, which moves the gate voltage by 48 mV. A scratch fit over combinations of vdd, that gate voltage, the current times the resistor and two other diode densities found nothing realisable below about 22 mV of vmid spread either side over the seven points (scratch runs in `/work/runs/wt_cross/scratch`).

## Attempts

Every run is `bias_op` and `vctrl_window` on the schematic of the bias block and the window, at tt, ss and ff from the sign-off configuration and at the four crossings from `bench/crossings.toml`. Figures are high_error_mv and then low_error_mv. The first row is the block before the change.

| Change | tt | ss | ff | ss_cold | ff_hot_low | tt, slow passives | tt, fast passives | Run folder |
|---|---|---|---|---|---|---|---|---|
| divider and injection (3c59b80) | -2.6, -0.2 | +5.5, +5.8 | +3.3, +3.9 | -68.4, -48.2 | +39.0, +30.0 | -12.2, -7.4 | +13.0, +11.2 | `base` |
| 1: 74 kohm and 6 kohm | +1.4, +2.6 | -12.0, -6.8 | +15.8, +13.0 | -1.0, +1.4 | +9.0, +8.0 | -12.9, -8.0 | +22.2, +18.0 | `a1` |
| 2: 79 kohm and 6 kohm | -3.0, -0.6 | -16.0, -9.8 | +11.0, +9.6 | -4.8, -1.4 | +5.0, +5.0 | -17.2, -11.2 | +17.8, +14.8 | `a2` |
| 3: 49.6 kohm and 3 kohm (a6fbb1d) | -3.2, -0.8 | -15.6, -9.6 | +10.1, +8.9 | -5.4, -1.8 | +6.4, +6.0 | -18.2, -11.8 | +18.4, +15.2 | `a2d` |

Run folders are under `/work/runs/wt_cross/`. Attempt 1 missed the upper edge at the fast passives by 2.2 mV. Attempt 2 met every point, but its 9 kohm source slowed vmid's start from 357 to 483 ns at tt (t_vmid_ns into 12 pF), which also slows the preset of a window step. Attempt 3 lowers the resistors to keep the old 6 kohm source and was centred in two scratch steps at 39.6 and 51.5 kohm (`a2b` +34.8 mV and `a2c` -20.6 mV at the worst point). It is the one kept.

## Cost

- The rows at ss and ff keep less margin than before (high_error -15.6 mV at ss against +5.5).
- The bias block draws 0.106 mW more at tt (0.723 against 0.617 mW, `bias_op`), for the two 20 uA feeds and the 18 uA in the new resistors.
- vmid starts in 312 ns at tt against 357 ns, and the QVCO current, vbb, vbp and the standby current are unchanged.
- standby_leak at 125 C reads 3.93, 3.85 and 4.51 nA at tt, ss and ff, as in the CI run of 971611b.

In the loop and model benches vmid reaches vctrl only through the open preset switch (0.014 nA of the standby leakage at ff_hot_low) and the window, whose outputs no transistor run reads, and the model presets to 0.85 V. The model bench at bb27aca (runs `model_tt_bb27aca`, `model_ss_bb27aca` and `model_ff_bb27aca`, extracted QVCO and bank) reads every row as the CI run of 971611b did, to the README's rounding, except these three. A model run at tt with the bias block of 3c59b80 (`model_tt_3c59b80`) gave the CI run's figures exactly (16.848 us, 300 ns and 2.193 ps), so the change is this one's.

| Row | tt | ss | ff |
|---|---|---|---|
| cold_start (us), before and after | 16.85, 16.80 | 17.17, 17.42 | 18.74, 18.74 |
| relock at 125 C (ns), before and after | 300, 288 | 292, 292 | 254, 254 |
| supply_jitter (ps), before and after | 2.193, 2.179 | 1.28, 1.275 | 5.46, 5.459 |

The model reads the bias block's start (62.6 against 66.8 ns at tt in `bias_op`) and the standby leakage, which includes the preset switch to vmid, and which of them moved these figures was not separated.

The loop bench at tt (`loop_tt_bb27aca`) read power 34.33 mW against 34.23 mW in the CI run, and lock_start 82.08 ps, lock 0.61 ps, agreement 4.32 % and transistor_loop_share 0.98 as before. It took 468 s with two decks at once, against 488 s in the CI run, so the six added devices did not slow it. The loop bench at ss and ff was not rerun.

The model bench took 160, 158 and 171 s at tt, ss and ff with two decks at once on a loaded machine, against 82 to 154 s in the CI run. The run at tt with the bias block of 3c59b80 took 155 s on the same machine, so the load accounts for the difference.
