# Sampler: hold pedestal above vdd

## Seen

`detector_gain` (schematic) read +12.2 % at tt, -29.3 % at ss and +35.1 % at ff against the design value of the charge per radian. The model bench's detector deck gave 9.9 uA/rad at tt and 27 C but 2.3 uA/rad at tt and 125 C, and 0.95 uA/rad at ff and 125 C, so the model's loop crossed far under 3 MHz when hot.

A probe of `detector_gain` at tt (phase 0, second period) put both hold nodes at 1.59 to 1.61 V while tracking and at 2.06 to 2.08 V during the hold, a step of 0.47 V as the switches open, and 0.26 V above vdd. The pump's input followers then sat at 1.31 V and the pair's tails at 0.39 V.

## Cause

The 16 um PMOS switches dump their channel charge and the overlap kick of smpb onto about 35 fF of hold node. The pump saw a common mode that the CML stage does not set, so its gain depended on the switch's charge, which moves with corner and temperature. The drains of the switches were also forward biased during every hold.

## Fix

- Half-size dummy PMOS switches (8 um, source and drain on the hold node) take the charge back. They are driven by one more inverter from smpb, so they turn on after the switches have opened and draw their charge from the hold side alone.
- With the held nodes back at the CML common mode, the pump's followers were removed and the pair's gates sit on the held nodes.
- The gain was then trimmed with the pair (6/0.5 um, half the reference density) on 30 uA tails and a 3 um degeneration resistor. A 4/0.5 um pair on 40 uA tails gave about the same gain but drew 255 uA where the block has 0.2 mA.

With the dummies the same probe reads 1.60 V tracking and 1.53 V held at tt, a pedestal of -0.07 V.

## Results

`detector_gain`, schematic, at each corner's own temperature:

| Corner | Charge per radian | Design value | Error | Lock phase |
|---|---|---|---|---|
| tt | 60.9 fC/rad | 61.5 fC/rad | -0.9 % | -15.4 deg |
| ss | 47.2 fC/rad | 51.5 fC/rad | -8.3 % | -23.1 deg |
| ff | 81.2 fC/rad | 73.3 fC/rad | +10.7 % | -10.1 deg |

Scratch copies of the same deck at 125 C read -4.6 % at tt and +3.7 % at ff (with the sweep centred on -25 deg, where tt reads +1.0 %, ss -8.5 % and ff +8.2 %). The pump draws 171 uA during the pulse and 204 uA between pulses at tt (operating point, held inputs at vdd - 0.2 V), 200 uA on average.

The `model` bench (schematic leaves, loop model) with this sampler and pump:

| Corner | K_d | loop_bw (worst band) | phase_margin | cold_start | relock at 125 C |
|---|---|---|---|---|---|
| tt | 7.40 uA/rad | 3.92 MHz (lowest Kvco) | 58.2 deg | 15.5 us | 334 ns |
| ss | 6.52 uA/rad | 6.07 MHz (highest Kvco) | 52.1 deg | 15.3 us | 298 ns |
| ff | 12.07 uA/rad | 7.44 MHz (highest Kvco) | 53.4 deg | 17.4 us | 248 ns |

The bands with the other Kvco read 5.69 MHz at tt, 4.02 MHz at ss and 5.71 MHz at ff. Model jitter at tt is 0.24 ps, an estimate from simulated sensitivities and device noise.
