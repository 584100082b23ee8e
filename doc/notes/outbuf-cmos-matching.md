# outbuf: I/Q error added by the CMOS path

The first CMOS path drove each output from its own tap through a self-biased inverter, with a cross-coupled pair between the two sides. Under mismatch the 16 samples of the qvco bench at tt (schematic) read -14.3 to +17.7 deg at i and q, against -3.7 to +3.6 deg at the tanks. Each side switched on its own tap's level, so its edge moved with the tap's offset and harmonics and with the trip point of every inverter.

## Redesign

The path now starts from the tap difference:

- A resistor-loaded NMOS pair on the AC-coupled taps (1.2 mA, 0.53 kohm loads). Its edges follow the zero crossing of (in_p - in_n), and its 10 um devices keep its offset near 4 mV.
- One self-biased inverter per side, AC-coupled from the pair's drains, so the first CMOS stage adds no DC offset of its own.
- Three inverters to the 100 fF outputs, the same on both sides and in both buffers.

Two earlier cuts failed in scratch runs at tt (schematic, tap swing 0.65 V):

- A complementary self-biased differential amplifier on the AC-coupled taps swung from 0.05 to 0.78 V at 4 GHz and lagged the input by about 100 ps. Its pull-up was weak and its gate load took most of the tap swing, so the next inverter never switched.
- With a 0.3 mA preamp and a 2/1 um self-biased inverter, the inverter's gain at 4 GHz was about 1 (0.57 V peak to peak out), and the outputs stayed near the rails. The preamp went to 1.2 mA and the inverter to 16/8 um.

## Matching

Scratch Monte Carlo runs (8 to 12 buffers on one tap sine, tt, schematic, the kit's mismatch on) gave the sigma of the rising out_p delay for each size of the self-biased inverter:

| Self-biased inverter, pfet/nfet | Delay sigma of one path |
|---|---|
| 3/1.5 um | 2.1 ps |
| 6/3 um | 1.0 ps |
| 12/6 um | 0.77 ps |
| 16/8 um | 0.69 to 0.83 ps |

A 10 mV offset on one gate at a time (tt, schematic) shows where it comes from. Per device, with the kit's sigma for its size:

| Device | Shift per 10 mV | Vt sigma | Delay sigma |
|---|---|---|---|
| preamp pair, each side | 0.31 ps | 3.9 mV | 0.12 ps |
| self-biased inverter nfet | 1.02 ps | 4.4 mV | 0.45 ps |
| self-biased inverter pfet | 0.24 ps | 2.5 mV | 0.06 ps |
| second inverter pfet | 0.57 ps | 3.6 mV | 0.21 ps |
| third inverter nfet | 0.55 ps | 5.1 mV | 0.28 ps |
| driver pfet | 0.40 ps | 1.9 mV | 0.08 ps |

The self-biased inverter removes its DC offset, but its switching instant still moves with its own nfet, because its input edge is slow (about 10 mV/ps). Doubling that nfet and the two following devices gave 0.75 ps instead of 0.83 ps on the same seeds, and moved the duty cycle to 68 %, so it was not kept.

With about 0.7 ps a path, I against Q is about 1.5 deg one sigma, against the 0.6 deg that the budget allows the buffer path. This is not met. A steeper edge into the self-biased inverter (more preamp current, or less capacitance on its drains) is the lever left, at a cost in power, which is already over its share.

## In the qvco bench

The qvco bench at tt (schematic, 16 mismatch samples, sampling edges on smp) now prints the I/Q error at the tanks, at the taps and at i and q. Three samples stopped at a sampling edge. Over the 13 that ran:

| Point | Range | Sigma |
|---|---|---|
| tanks | -4.92 to +5.22 deg | 2.92 deg |
| taps | -5.18 to +5.22 deg | 3.01 deg |
| i and q | -4.86 to +6.71 deg | 3.17 deg |
| i and q against the taps | -4.10 to +2.71 deg | 1.67 deg |

The taps follow the tanks within 0.4 deg, so the buffers add about 1.7 deg one sigma, in line with the scratch Monte Carlo. Sample 2 adds -4.1 deg. A rerun of that sample with the buffers' own mismatch switched off (which also changed the QVCO's draw, its tanks reading -1.30 deg) still added +1.0 deg. Part of what the buffers add therefore comes from differences between the I and Q tap waveforms, not from the buffers' devices.
