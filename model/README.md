# Loop model

The loop model is an event-driven simulator of the sampling loop, the helper and the filter, built around the Verilated ctrl (rtl/ctrl.sv). It reads one parameter file written at a corner from the block benches, and `build/boxqlock_model` prints the model's rows as `name = value` lines. Other benches compile with `-Imodel`, link `$(MODEL_LINK) -pthread` from mk/model.mk and drive the loop through `model/loop.hpp`.

## Events

Time advances from event to event:

- reference edges at k / fref, which sample the QVCO and toggle clk (62.5 MHz, made from the reference, so clk stops when the reference is removed);
- pump pulse starts and ends;
- div32 edges, at every 16 VCO cycles from the divider's start, which clock the ctrl's counter and the helper's PFD. div32 is low while div_en is low, and its first rising edge comes 16 VCO cycles after div_en rises (or after the QVCO starts, if later). The divider's own delay is not modelled, because a fixed delay only moves div32 against ref_fll as a different start phase would;
- the helper's dead-zone end and flag threshold, QVCO start and reset release.

The ctrl is evaluated at every clk and div_clk edge and whenever a stimulus changes one of its inputs. Its window inputs vctrl_high and vctrl_low are vctrl against the window's edges at that moment, both low while vco_en is low.

## Equations

Filter. A current i into vctrl charges C2, with R in series with C1 to ground. For constant i over an interval dt the total charge Q = C2 v + C1 v1 grows by i dt, and the difference d = v - v1 relaxes with tau = R C1 C2 / (C1 + C2) toward i R C1 / (C1 + C2). Then

    v  = (Q + C1 d) / (C1 + C2)
    v1 = (Q - C2 d) / (C1 + C2)

This is exact between events. Both nodes are held at vmid (0.85 V) while preset is asserted, held at the forced voltage under `force_vctrl`, and clipped to 0 and vdd, where the pumps stop.

Oscillator. The I crossing phase is phi (cycles) with dphi/dt = f(code, vctrl) + band shift. f is interpolated as 1/f^2 linearly in code between measured codes, and linearly in vctrl between grid points. Outside the grid it holds the end values. phi is integrated with Simpson's rule over fixed steps of at most 50 ps (a fifth of a VCO period), on the exact filter voltage. A div32 edge inside a step is located by backing up to the crossing.

Sampling detector and pump. At a reference edge the I tap is early by e = phi - round(phi) cycles. The pump delivers the table's charge q(2 pi e), periodic in 2 pi, as a constant current q / pulse_s over a pulse of four VCO periods (1.000 ns in lock), centred pulse_delay_s after the sampling edge. Between the table's last point and its first point one period later the charge is interpolated linearly.

Helper. A tri-state PFD compares ref_fll (the reference) with div32 rising edges. Its pump turns on fll_deadzone_s after the earlier of the two edges and stays on until the later one, with fll_up_a or fll_dn_a. up_seen is set when the later edge comes fll_flag_up_s or more after the earlier one (dn_seen with fll_flag_dn_s), and both are cleared while fll_clear is asserted. The flags are flops clocked by the gated pump drive, and a pulse just past the dead zone pumps a little charge without swinging that drive far enough to clock them, so the flag threshold lies above the dead zone (bench/model/fll.sp sweeps the timing error in 40 ps steps and reads both flags).

Standby and start. leak_a flows into vctrl at all times, so in standby vctrl drifts by leak_a / (C1 + C2). The bias is on from time 0 and ready after bias_settle_s. The QVCO starts qvco_settle_s plus a random part of one reference period after vco_en (or after the bias is ready, if later), at a random phase, both from the seeded generator, and seq_ok then shows its mode. The random start time stands for a QVCO ringing up from noise, which is not timed to the reference. It sets div32's phase against ref_fll when the helper is enabled, which decides how long the helper's pull-in lasts, so the seeds of a cold start cover that phase.

## Linear analyses

The open-loop gain of the sampled loop is

    L(s) = K_d Z(s) 2 pi Kvco / s * exp(-s T_d) * sinc(w T / 2)
    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))

with K_d = -dq/dphase * fref at the detector's falling zero, T the reference period and T_d = T / 2 + pulse_delay_s. The zero-order hold supplies the T / 2 and the sinc.

K_d is read from a least-squares fit of a mean and two harmonics (cos x, sin x, cos 2x, sin 2x) to the whole charge table, at the fit's falling zero nearest the table's own. The `model` bench's table has nine points 40 deg apart, and the chord between the two points either side of lock misread K_d by up to 19 % against `detector_gain` (ff, -40 C). The fit reads within 3 % of `detector_gain` at tt, ss and ff and 5.5 % at ff and 125 C (schematic). The fit refuses a table with fewer than five points or a gap wider than 90 deg, and a zero that moves more than 30 deg from the table's. The time-domain loop still interpolates the table linearly. The helper's loop uses K = I / (2 pi) on the div32 phase, divided by N, with the hold alone.

The ctrl steps the band until the sampling loop settles inside the lock-voltage window of vctrl_window (doc/logic.md), so the loop can settle anywhere in that window on any band that reaches N fref there. The settling range is the window widened by 20 mV on each side, the tolerance that the rows window_high_error and window_low_error hold the comparator's trip points to:

    v_low  = 0.60 vmid - 20 mV
    v_high = vmid + 0.18 (vdd - vmid) + 20 mV,   vmid = 0.85 V

Every code with f(code, v_low) <= N fref <= f(code, v_high) is judged at both ends of the range and on every grid segment between, with Kvco the slope of f inside the range at each point (f is linear in vctrl between grid points, so these are all the slopes that the loop can meet). `loop_bw_mhz` is the point with the least log margin to 3 and 8 MHz, `phase_margin_deg` and `fll_margin_deg` the smallest over all points, and a note names the code, voltage and Kvco of each worst. Jitter and supply jitter are the worst over the same points. A settling range that leaves the measured vctrl grid is an error.

Phase noise by source, with H = L / (1 + L):

| Source | L(f) |
|---|---|
| QVCO | isf_rms^2 tank_noise / (2 qmax^2 w^2) (1 + flicker_corner / f) \|1 - H\|^2 |
| Pump | pump_noise (pulse_s fref) / (2 K_d^2) \|H\|^2 |
| Sampler | sampler_noise / (det_slope^2 fref) \|H\|^2 |
| Filter R | 2 k T R \|C1 / (C1 + C2 + s R C1 C2)\|^2 Kvco^2 / f^2 \|1 - H\|^2 |
| Bias | bias_noise(f) bias_sens^2 / (2 f^2) \|1 - H\|^2 |
| Reference | 10^(ref_pn / 10) N^2 \|H\|^2 |

The bias term is the noise current of the QVCO's bias line, which the QVCO mirrors into its tails, times the measured sensitivity of the frequency to that current. bias_noise(f) is the spectrum that the `model` bench measures at the QVCO's tail gates, behind the core's own filter, and refers to the line by the line's dc gain to those gates (`bias_noise_f_hz`, `bias_noise_a2_hz`), flicker included, interpolated log-log between its points. It is never extrapolated, so the file must cover 10 kHz to 100 MHz. `bias_line_a` is the line current at the operating point of that measurement, and the model prints it as `bias_line_ua`. The block measurement refuses a line outside 10 to 40 uA, which catches a bias taken while switched off. bias_sens is a DC figure, so the tail gates' filter enters through the spectrum alone.

Jitter is sqrt(2 * integral of L from 10 kHz to 100 MHz) / (2 pi N fref), integrated on 200 points a decade. It is an estimate from simulated sensitivities and device noise, and the reference floor is an assumption. The QVCO term uses one tank's noise and takes no credit for the coupling of the two cores.

Supply jitter is 2 * |pushing| * 10 mV / f_m * |1 - H| / (2 pi N fref), peak to peak, the worst over 100 kHz to 50 MHz. The 10 mV is taken as the tone's amplitude. `--supply-table FILE` writes the sweep (ripple frequency, peak-to-peak jitter) at the point of the settling range that gives the figure, as `--noise-table FILE` writes the phase noise by source at the point of the worst jitter. A file without the noise group refuses both.

## Event analyses

| Row | Run |
|---|---|
| cold_start_us | from time 0 (reset released at 36 ns), five band shifts spanning one code step (-1/2 to +1/2 of the LSB at the nominal band) times eight seeds, each a different div32 phase at ACQUIRE; the time after which every reference edge stays within 20 ps of the settled phase (mean of the last 100 edges, lock held 5 us). A note gives how many runs locked on a neighbour of the code nearest N fref at vmid, and how much further from N fref it was |
| relock_ns | after a cold lock, 100 us of standby, then standby released; the same 20 ps rule with lock held 4 us, worst of 16 seeds, each a different restart phase |
| `--step PS --cycles K` | ctrl outputs overridden (QVCO, divider and sampling pump on, helper off, band nearest vmid), settled for 4000 cycles, I crossing moved PS later; one line `step k error_ps` a reference edge |
| `--outside-window V` | cold starts whose bands move once the search ends (the helper's first enable), so that the sampling loop would settle V outside either edge of the window on the searched code, eight seeds a side. It prints one line a start with the time it settles by the cold-start rule and the time lock last rose, read every 0.25 us. No row reads it |
| `--step PS --cycles K --kvco HZ_PER_V --vlock V` | the same on a QVCO tuned N fref + Kvco (vctrl - V) over the whole supply in place of the measured bands, as the loop bench's fitted QVCO in its settling run |

A run that does not lock or settle prints no figure for its row and a `note:` with the ctrl's status register. The program still exits with 0, so that the corner's other rows are judged, and the sign-off reports the row without a figure as unmeasured. A parameter file that can't be read, or any other error, exits with 1.

A parameter file may leave out two groups whole. The loop bench's file for the phase step has neither the helper and start-up times (the fll_ keys, bias_settle_s, qvco_settle_s) nor the noise and supply sensitivities, and the model bench's file at 125 C, which only the relock row reads, has no noise group. Without the noise group the program prints no jitter or supply jitter and says so in a note. Without the start-up group it can run only the phase step, and a cold start or relock refuses the file. A group that is there in part is refused by the parser.

## Bench interface

The `Loop` class in `model/loop.hpp` offers stimulus hooks (standby, reference removed, div_clk stopped, QVCO dead, wrong sequence for the next starts, band shift, vctrl forced, count offset, register access) and observers (time, lock, bank, vctrl, phase and frequency error, the ctrl's outputs, status and version). A count offset is modelled as a frequency shift of one count's worth (31.25 MHz for a 128-cycle window unless given), so the QVCO itself moves and the helper sees it as well. A register read takes two clk cycles of simulated time because reg_rdata is registered.

A wrong-sequence start only sets seq_ok low. The QVCO's frequency in the wrong mode is not modelled, since the ctrl must restart it before any loop acts.

After an enable the model's QVCO runs on its tuning curve at once. The extracted QVCO's frequency keeps rising after each enable, from its slow internal bias nodes, and that rise is not modelled, so relock_ns is shorter than the transistors' relock.

`nominal_params("tt" | "ss" | "ff")` gives the plan's first-cut values (`--nominal CORNER`), for work before measured files exist. They are not measurements. Their flag thresholds equal the dead zone, as the plan sets a flag for any pulse past it.

## Build and tests

`make build/boxqlock_model` Verilates rtl/ctrl.sv into build/model/vctrl. `make test-model` runs build/test_model on tests/cases/model. It checks the parser against garbled and missing files (a missing or negative flag threshold among them, and a bias spectrum that is missing, short of 100 MHz, out of order, garbled, of unequal length or with a zero point, or has no line current), the optional groups (a file for the phase step alone, with no helper, start-up or noise group, steps as the whole file does; a file without noise refuses the jitter and the supply jitter, one without the start-up group refuses a cold start and a relock; a group in part is refused), the filter against its closed form, the unity-gain frequency and margin against hand arithmetic, a proportional phase step's decay ratio 1 - 2 pi Kvco R K_q in both signs, on the file's band and on straight tuning laws of 25 and 100 MHz/V, the straight law on the ss file's own band against that band's step, and its refusal of a Kvco or lock voltage that is not positive or lies outside the supply, the helper's sign, the helper's flags for fixed pulses on both sides of unequal up and down thresholds, K_d from the fit on sine tables with a second harmonic of either sign and lock on either side of zero (5 and 10 uA/rad), and its refusal of a gapped, empty or four-point table, the ISF noise formula, the bias term against its closed forms with the loop opened (a flat spectrum and a 1/f one, and four times the density doubling the jitter), a flat spectrum of many points against the former single white point with the loop closed, the refusal to extrapolate the bias spectrum, the worst picks in both orders, the settling range on a band whose slope falls on the flat top (judged at 0.49, 0.7375, 0.9455 and 1.041 V with 44.4, 66.7, 44.4 and 44.4 MHz/V at 1.8 V, a band that reaches N fref only above the range left out, a range outside the grid and an inverted range refused), the window step on the measured ss file (a lock 60 mV above the window steps the code down, 10 mV inside the upper edge it stays, 40 mV below the window it steps up, each ending inside the window), the supply figure for one tone (10 mV at 1 MHz and 20 MHz/V with the loop opened gives 15.92 ps peak to peak, half that at 2 MHz, and the closed loop divides a 100 kHz tone by |1 + L|), and the sweep's table from 1 to 2 MHz (17 points in rising order, from 15.92 to 7.96 ps, its worst point the figure). It also runs the cold starts and relocks of the measured files in tests/cases/model (copies of the `model` bench's files at tt, 27 C and 125 C, and an older 27 C file, each with its flag thresholds, whose bias noise was taken with the bias off and stands as a flat spectrum at that reading; the ss file with the drawn blocks extracted serves the window step alone) against 20 us and 1000 ns. The 125 C file's relock (1094 ns, with the detector gain of that file) is a listed miss. The test takes about 6 CPU seconds.
