# bias: QVCO line noise measured with the bias off

The bias noise deck of the model bench (`bench/model/bias.sp`) ran `op` and `noise` after its start-up transient. Its enable was a pulse that starts at 0 V, and both analyses take a source at its time-zero value, so the noise was taken on the power-down state. The QVCO line carried 1.4 pA and the deck read 2.6e-32 A2/Hz at tt, which is leakage shot noise. Every parameter file of the model bench carried that figure. The tt file kept in `tests/cases/model/measured_tt_27.params` gives a jitter of 0.245 ps with jitter_bias_ps = 0.000 (model, extracted QVCO core and bank). That is the failing case.

The same deck with its enable held low (a scratch copy, tt, 27 C, old block) reads the line at 1.39 pA and the noise at 2.61e-32 A2/Hz at 1 MHz, the value in the measured tt files of `tests/cases/model`. On the new block that copy reads 1.55 pA, and its log is kept as `tests/cases/params/bias_off.log`, which the measurement must refuse.

## Measurement fix

- The enable source carries a DC value of vdd beside its pulse. The transient still starts from power-down, so the start-up time is measured as before, while `op` and `noise` see the bias on.
- The deck prints the line current at that operating point (`bias_line_a`) and writes the line's noise from 10 kHz to 100 MHz, ten points a decade.
- `tools/model_params.py` refuses a line outside 10 to 40 uA, a factor of two about its 20 uA. The model bench read 20.2, 20.9 and 20.6 uA at tt, ss and ff, 25.4 uA at tt and 125 C and 32.9 uA at ff and 125 C, and a line that is switched off carries picoamperes.
- The model takes the spectrum in place of one white point and prints the line current as `bias_line_ua` (`model/README.md`).

With the measurement fixed and the block unchanged, the model bench at tt (commit 1c1a40c, model, extracted QVCO core and bank) read the line at 20.35 uA and its noise at 3.1e-21 A2/Hz at 10 kHz and 1.7e-22 at 1 MHz. The jitter rose to 0.880 ps, of which the bias term was 0.850 ps and the QVCO's own term 0.109 ps.

## Cause of the noise

A scratch `.noise` of the same deck at tt split the line noise by device. At 1 MHz the constant-gm core (xn1, xp1, xp2 and the xn2 copies) gave about 90 % of the devices' share, the output mirror xo1 8 % and the QVCO's own diode 2 %. The QVCO mirrors the line 150 times into its tails, and its frequency moves by about 3 MHz per uA of line current at tt, so the core's noise reached the tails unfiltered.

## Circuit fix

The QVCO output now has a leg of its own (`ip/bias.spice`, QVCO LINE):

- xq5a to xq5d copy xp1 four times into four diode units xnqa to xnqd, so gq sits at 80 uA.
- The output xoq, one unit (w=16 l=8), takes its gate gf from gq through 1.75 Mohm of res_high_po and 2 pF of MIM, a pole near 30 kHz with the gate of xoq.
- A pass device shorts the resistor while `fast` is high, so gf charges with gq at start-up. `fast` is a nor2 of enb and ed, which follows the leg's turn-on through 400 kohm and 1 pF, so the pulse ends about 250 ns after gq comes up.
- The pulse was first timed from the enable itself. A scratch run at tt with the enable tied to a supply that ramps over 1 us then ended the pulse before the core started at 1.4 V, and the line took the filter's 5 us time constant to come up (15.6 uA after 12 us). Timed from gq, the same ramp gives 19.7 uA at 1.0 us and 20.0 uA at 3 us, against 20.16 uA settled.
- The line sits near 0.47 V on the QVCO's PMOS diode, so the output has no cascode. At tt the line moves 2.1 uA/V with vdd, against 2.5 uA/V with the output at l=4 and 1.6 uA/V with the old cascoded output (scratch operating points at 1.80 and 1.85 V).

Every figure below is from the model bench on commit 88c606c (model, extracted QVCO core and bank). The relock figures are the bench's 125 C runs.

| Figure | tt | ss | ff |
|---|---|---|---|
| jitter_ps | 0.315 | 0.283 | 0.378 |
| jitter_bias_ps | 0.197 | 0.142 | 0.317 |
| jitter_qvco_ps | 0.072 | 0.059 | 0.108 |
| bias_line_ua | 20.16 | 20.86 | 20.61 |
| bias_settle_s | 68 ns | 109 ns | 49 ns |
| cold_start_us | 16.85 | 17.17 | 18.74 |
| relock_ns at 125 C | 300 | 292 | 254 |
| supply_jitter_pp_ps | 2.186 | 1.496 | 8.156 |

Random jitter here is an estimate from simulated sensitivities and device noise, not a noisy simulation. `doc/plots/phase_noise_tt.png` is made from the tt parameter file of that run by `make plot-noise NOISE_PARAMS=FILE NOISE_RUN="the model bench at tt on 88c606c"`.

## What remains

The bias term still lies above the QVCO's own term. Scratch model runs on the tt parameter file with the line noise split by device put the QVCO's own diode (xmd in the drawn core) at 0.11 ps alone and the channel noise of xoq at 0.16 ps. Everything ahead of xoq, the filter resistor included, now gives 0.025 ps. Neither remaining source can be filtered in the bias block. xoq is the last device on the line, and with 0.47 V on the line there is no headroom to degenerate it. A capacitor on the line would filter both, but the line swings about 0.9 V at start-up on the 20 uA of the output, so 5 pF adds some 230 ns to the start. A low-pass between the diode and the tails' gates inside the QVCO core would take both under the QVCO's term, and the core is drawn and signed off, so that is left open. That low-pass is now in the core (`bias-tail-gate-filter.md`).

The bench loads the line with the diode and its wire but not the tails' gates, so the line's own pole is not credited and the bias term is high at the upper offsets.

## Costs

bias_op through signoff (schematic), before on 7d4347a and after on c798951, with the QVCO line now loaded by a diode of the QVCO's own size (w=2 l=0.5, w=4 before):

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| i_vco_ua | 20.36 | 20.15 | 21.12 | 20.84 | 20.79 | 20.58 |
| v_line | | 0.470 V | | 0.466 V | | 0.505 V |
| t_start_ns | 73.5 | 66.8 | 77.4 | 111.1 | 65.7 | 47.7 |
| t_settled_ns (within 1 %) | | 179.1 | | 154.1 | | 126.9 |
| power_mw | 0.468 | 0.617 | 0.424 | 0.569 | 0.542 | 0.703 |
| i_vco_off_pa | 1.38 | 1.55 | 117.7 | 204.4 | 0.79 | 0.81 |
| i_vdd_off_na | 0.93 | 0.95 | 15.0 | 15.1 | 0.27 | 0.29 |

The start at ss, 111 ns, still leaves the ctrl's START wait of 320 ns more than twice the bias start plus the QVCO's 36.5 ns. In the ss parameter file of the model bench, a bias_settle_s from 60 to 150 ns gives a cold start of 15.5 to 17.4 us with no trend, because the settle moves the QVCO's start phase against the reference. The supply pushing at tt went from -11.3 to -12.4 MHz/V, which moved supply_jitter at tt from 1.99 to 2.19 ps.

The benches whose blocks take the line read as before, through signoff on c798951 (qvco_start with its search mended in `qvco-start-search-kick.md`), extracted QVCO core and bank:

| Row | tt | ss | ff |
|---|---|---|---|
| oxide_peak_v (oxide) | 1.816 V | 1.725 V | 1.905 V |
| standby_leak at 125 C (vctrl_leak) | 3.93 nA | 3.85 nA | 4.51 nA |
| startup loop gain (qvco_start) | 2.94 | 2.48 | 3.71 |
| body_forward_bias at 125 C (qvco_start) | 0.189 V | 0.164 V | 0.240 V |
