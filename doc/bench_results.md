# Block bench results

These are the figures that the design review asks of the quadrature core and the detector, from the schematic. Each line names the bench and corner that made it. The benches run with `make BENCH CORNER=...`.

## Quadrature core

| Finding | Figure | Value | Run |
|---|---|---|---|
| 1, 2 | I/Q error after a start kicked into Q lagging I | -0.02 deg, seq_ok = 1 | `qvco_seq`, tt |
| 1, 2 | I/Q error after a start kicked into Q leading I | +8.3 deg at 50 ns, still settling, seq_ok = 1 | `qvco_seq`, tt |
| 1, 6 | I/Q error, 16 mismatch samples | -3.69 to +3.59 deg, sigma 2.29 deg, 4 outside 3 deg | `qvco`, tt |
| 7 | Start-up to 90% amplitude from a 0.4 fC seed | 36.5 ns | `qvco_start`, ss |
| 7 | Tap and tank amplitude | 0.801 V and 0.933 V, at 3.764 GHz | `qvco_start`, ss |
| 7 | Small-signal loop gain (an AC estimate from the tap conductance with the cores on and off) | 1.76, against at least 2 | `qvco_start`, ss |
| 3 | Peak source-body forward bias of the coupled NMOS | 0.327 V, at the enable step, against 0.35 V | `qvco_start`, ss |
| 3 | Body current, average | 1.33 uA a body; the peak was not measured | `qvco_start`, ss |

The I/Q error misses its row, and the ss loop gain misses the plan's 2. The coupling strength m is about 0.05, judged from the 22 MHz split between the two modes. Under mismatch the output buffers add much more I/Q error than the core (up to 16 deg at their CMOS outputs in four samples at tt), so the `qvco` bench reads the error at the tanks. The varactor gates reach about 2.2 V peak, above the 1.8 V rating of the device. The off bits of the bank hold their plates at vdd, which puts 2.4 to 2.5 V across an off switch's gate oxide at full swing. Both are open.

## Detector and pump

| Finding | Figure | Value | Run |
|---|---|---|---|
| 4 | Pump charge per volt of held sample | 242 fC/V | `detector_gain`, tt |
| 4 | Sampler and pump together, charge per radian of VCO phase | 37.5 fC/rad (plan 60), sign right | `detector_gain`, tt |
| 4 | Detector slope over tap swings of 0.45 to 0.9 V | within 3.8% of 0.65 V (ss 13.5%, ff 9.4%) | `outbuf_drive`, each corner |
| 4 | Pump offset charge at vctrl 0.85 V | 4.6 fC a pulse | `detector_gain`, tt |

The sampler passes about 0.56 of the CML wave at 4 GHz, because its hold capacitors sit behind the CML output impedance as well as the switch. The first pump's charge per radian was 60.2, 49.0 and 73.7 fC/rad at tt, ss and ff (`detector_gain`), -19% to +22% against a budget of 15%. gm follows 1/R by design and R moves by about 20% over the corners, so gm R, which sets the loop gain above the zero, held within +1.3% and -3.6% of tt in scratch runs of the pump with the filter resistor at each corner's temperature. The loop bandwidth row belongs to the model and is not measured yet.
