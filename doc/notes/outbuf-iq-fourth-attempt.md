# outbuf: I/Q error at i and q, fourth attempt

With the buffers of the third attempt the qvco bench read -3.72 to +7.49 deg at i and q in the CI run of dd7a1c4, 5 of 16 samples outside 3 deg, while the tanks read -1.05 to +1.09 deg. With no mismatch the buffers added +1.08 deg. We traced both parts in a bench of the two buffers alone and changed two things in the buffer: the bias mirrors and the inputs of the sequence flop.

## Bench of the buffers alone

`bench/outbuf_iq.sp` drives the I and Q buffers from ideal quadrature taps (0.5 V a side through 100 ohm), with the loads of the qvco bench: 100 fF on every output, a sampler held in track on each CML output, and each flop sampling the other buffer's out_p. It reads the I/Q error at i and q (and at ib and qb) as the qvco bench does, the delay of each output from its own tap, and the duty of i. A sample takes about 13 s against about 71 s for the qvco bench. Its measurement block has known-answer tests in `tests/test_outbuf_iq_measure.sh`.

The per-device figures below come from scratch runs of this deck at tt (schematic, no mismatch) with 10 mV in series with one gate at a time, scaled by the kit's Vt sigma for that size. The kit gives sigma = 3.356 mV um / sqrt(WL) for nfet_01v8, multiplied by about 1.43 at l = 0.15, and 5.856 mV um / sqrt(WL) for pfet_01v8.

## Systematic part

With no mismatch the deck read +1.11 deg at i and q. With both seq_d inputs tied low it read +0.06 deg, so the flop's data input was the cause. Each out_p drives the other buffer's seq_d, and the load that input presents depends on its own flop's clock phase:

- When i rises, the Q buffer's clock (q) is low, xf2 conducts and xf3 discharges fx and f1 together.
- When q rises, the I buffer's clock (i) is high, xf2 is off and only fx moves.

q was delayed 1.23 ps by its seq_d load and i 0.5 ps. With the connection of the IP, where the I buffer's seq_d is tied low, only i carries a data input, and the same deck read -1.07 deg.

The clock state itself moved the edges by less than 0.1 deg.

## Random part

Over 16 samples of the deck each path's rising edge had a sigma near 1.4 ps, against 0.74 ps summed from the per-device figures of the CMOS path. The rest came from the bias mirrors. The preamp tail is 40 copies of xbnd, and its delay moves by about 0.27 ps per 1 % of tail current (10 mV on xbnd's gate changes the tail by 5.7 %). That shift is common to out_p and out_n of one buffer, but independent between the I and Q buffers.

| Device, rising out_p | Vt sigma | Shift per 10 mV | Delay sigma |
|---|---|---|---|
| xbm1, pfet 4/0.5 | 4.1 mV | 1.62 ps | 0.67 ps |
| xbd, pfet 4/0.5 | 4.1 mV | 1.41 ps | 0.58 ps |
| xbnd, nfet 2/1 | 2.8 mV | 1.56 ps | 0.44 ps |
| self-biased inverter nfet, 8/0.15 | 4.5 mV | 1.20 ps | 0.54 ps |
| second inverter pfet, 8/0.15 | 5.4 mV | 0.57 ps | 0.30 ps |
| third inverter nfet, 4.5/0.15 | 6.4 mV | 0.41 ps | 0.26 ps |
| driver pfet, 20/0.15 | 3.4 mV | 0.52 ps | 0.18 ps |
| preamp pair, each side | 4.0 mV | 0.31 ps | 0.12 ps |
| self-biased inverter pfet, 16/0.15 | 3.8 mV | 0.33 ps | 0.12 ps |

Switching off the mismatch of the resistors, and then of the MIM capacitors, left one sample (seed 2) unchanged within 0.01 deg.

Most of the CMOS path's share is duty rather than delay. Each stage switches where a slow edge crosses its own trip point, so a Vt offset moves the rising and falling edges in opposite directions. Taken at the centre of the output pulse, the same offsets give 0.50 ps a path instead of 0.74 ps. The I/Q row counts rising edges only, so it sees the whole of it.

## Change

- xbd and xbm1 are 32/2 um and xbnd 6/4 um, for Vt sigmas of 0.73 and 0.69 mV. xbnd keeps the former mirror currents within 0.3 % at tt.
- The flop's seq_d and clock each pass two small inverters (0.84/0.42 um, then 1.3/0.65 and 2/1 um), so the other buffer's out_p and its own out_p each see only a 0.84/0.42 um inverter. out_n carries copies of both first stages in place of the former dummy flop.

The CMOS path itself is unchanged, so its per-device sum stays near 0.74 ps a path, and the mirrors now add about 0.2 ps to each buffer by the same figures.

## Results

All runs are at tt on the schematic with `signoff sim`, and the qvco bench runs with the QVCO of commit 811c009 under both buffers. More devices in the buffer move every mismatch draw of the bench, the QVCO's included, so the tanks read slightly differently in the two runs of 16 samples.

| Run | Third attempt | This change |
|---|---|---|
| outbuf_iq, no mismatch | +1.11 deg | +0.03 deg |
| outbuf_iq, 16 samples, i and q | -4.89 to +3.71 deg, sigma 2.73, 5 outside 3 deg | -2.85 to +3.97 deg, sigma 2.07, 4 outside |
| outbuf_iq, 16 samples, ib and qb | -8.72 to +4.62 deg, sigma 3.30 | -4.27 to +1.73 deg, sigma 1.72 |
| outbuf_iq, sigma of the i and q delays | 1.35 and 1.42 ps | 1.02 and 1.06 ps |
| outbuf_iq, both buffers' supply, no mismatch | 11.53 mA | 11.76 mA |
| qvco, no mismatch, i and q | +1.18 deg | +0.08 deg |
| qvco, 16 samples, tanks (iq_error) | -1.03 to +1.33 deg | -0.98 to +1.52 deg |
| qvco, 16 samples, i and q (iq_error_out) | -6.25 to +5.68 deg, 5 outside | -2.16 to +2.35 deg, none outside |
| qvco, 16 samples, i and q against the taps | mean +1.41 deg, sigma 2.62 | mean +0.84 deg, sigma 1.27 |

The row iq_error_out is met in the qvco bench on its 16 seeds, but not with margin. The bench of the buffers alone, on its own 16 seeds, still puts 4 samples outside 3 deg, and both benches show a mean near +0.8 deg under mismatch while reading close to zero without it. We have not found why.

The buffer's other rows and readings follow (schematic, `signoff sim`, one corner at a time). The third attempt's rows are from the last whole sign-off run, which had the same buffer, bias block, divider and sampler, and its outbuf_drive readings at tt from a run of commit 2d0d382.

| Figure | Corner | Third attempt | This change |
|---|---|---|---|
| toggle_swing (at most 0.25 V) | tt, ss, ff | 0.06, 0.13, 0.05 V | 0.06, 0.10, 0.05 V |
| slope_regulation (at most 15 %) | tt, ss, ff | 5.5, 12.8, 12.0 % | 5.5, 12.8, 11.9 % |
| sequence_from_lag, sequence_from_lead (qvco_seq) | tt | met | met |
| Both buffers' power (outbuf_drive) | tt | 21.00 mW | 21.43 mW |
| Duty of ii at 0.65 V taps | tt | 0.508 | 0.510 |
| Rise and fall of ii | tt | 77.9 and 68.9 ps | 75.1 and 66.2 ps |
| Bias input ibias_obi | tt | 0.540 V | 0.554 V |

At ss the buffers draw 18.86 mW, with a duty of 0.510 and the bias input at 0.545 V. At ff they draw 24.74 mW, with a duty of 0.523 and the bias input at 0.581 V. The sequence flops read correctly in outbuf_drive at all three corners. The change adds 0.43 mW at tt. The loop's power row read 33.6 mW against its 36 mW, so it should land near 34.0 mW, but the loop bench was not rerun. The planted fault on the input coupling still applies and still fails toggle_swing at ss (0.32 V).

## Tried and not kept

Scratch runs of the deck at tt (schematic), and of outbuf_drive's generated deck at ss:

- A larger nfet in the self-biased inverter, 16/0.3 um (Vt sigma 1.8 mV). It halved that device's share (0.26 ps) and the per-device sum fell to 0.61 ps a path. The qvco bench then read -1.88 to +2.54 deg. At ss, though, the duty in outbuf_drive's toggle search rose to 0.56 at 0.32 V taps, so toggle_swing read 0.40 V. With 16/0.15 um the duty there was 0.59 and with 12/0.2 um 0.55, both failing. The nfet went back to 8/0.15 um, and with it the same deck reads 0.10 V at ss.
- One inverter on seq_d with the flop's output polarity restored. The correct sequence then charged fx through the two series pfets, which got about 40 ps, and seq_ok read 0. A delay on the data alone eats the 62 ps window, which is why the clock now has its own.

On top of the 16/0.3 um nfet:

- A preamp tail of 1.0 or 1.2 mA with lower loads. The per-device sum fell only from 0.61 to 0.59 and 0.58 ps, for 0.2 and 0.4 mA a buffer.
- Second and third inverters 1.5 times larger. Sigma over 16 samples fell from 1.58 to 1.36 deg, for 0.27 mA a buffer.
- Weak cross-coupled inverters between h_p and h_n. The sum over both sides fell from 0.61 to 0.56 ps, for 0.14 mA a buffer and 10 ps more delay.
- A larger pfet in the second inverter and nfet in the third, or longer devices there. The duty of i moved to 0.72 and to 0.38.

## What is left

- The CMOS path still adds about 0.74 ps a path, mostly as duty. A duty-cycle loop that holds the average of out_p at half of vdd, with an amplifier offset near 1 mV, would take out the trip-point share and, by the per-device figures, leave about 0.5 ps a path. A larger self-biased inverter would then need no duty margin at ss either. It needs care at start-up, since the qvco bench reads 26 ns after the operating point.
- Each buffer's delay moves by 0.27 ps per 1 % of its bias current. The qvco bench feeds both buffers from ideal 20 uA sources, so a mismatch between the bias block's ibias_obi and ibias_obq outputs is not in its figure.
- In the IP the I buffer's seq_d is tied low, so only i carries a flop data input. Tying it to q, since that flop's output is unused, would give q the same load. With the present connection outbuf_iq reads -0.44 deg with no mismatch (-1.08 deg with the third attempt).
