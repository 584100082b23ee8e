# QVCO did not start at ss and -40 C

qvco_start at the ss_cold crossing (ss, 1.71 V, -40 C, res and cap high, coil_q 10, schematic) found no oscillation in its 80 ns run. The tap swing was 15 nV at 80 ns, the QVCO drew 0.35 mA against about 6 mA, and the bench went on to print a loop gain of -0.90 at a default ac frequency, because the start-up run gave it none.

## Cause

The settled core was not the problem. A scratch ac run of the same deck at ss_cold (code 28, cores on from the operating point) gave a small-signal loop gain of 2.11 at 3.9 GHz, about the same as at ss and 125 C (2.06 at that code).

The start was. While the core is off, the NMOS pair pulls the tanks down to about 0.13 V. When the tails turn on, the tank common mode rises to about 0.8 V, and the 1.8 pF gate capacitors carry that step onto the class-C PMOS gates. The gates then bleed back to vbp through 28 kohm, but the tank rises again with every bit of PMOS current, so the bleed is much slower than its RC. In a scratch transient at ss_cold the PMOS gates sat at 0.84 to 0.87 V from 12 to 60 ns, the PMOS pair had less than 0.9 V of gate drive (its threshold is highest at ss and -40 C) and each core carried about 0.1 mA. At 125 C the same step still leaves the PMOS conducting, which is why ss started in 47 ns.

A shorter gate resistor (7 kohm) only brought the gates down to 0.66 V by 60 ns, and the core still had not started.

## Fix

The four gate resistors now return to an internal node, pgb, instead of vbp. An nfet switch on en connects pgb to vbp while the core runs, and a second nfet on enb holds pgb at vss while it is off. The gates then start from vss and land near vbp after the common-mode step. pgb carries no current in either state, so vbp is not loaded in standby, and with the core off the gate resistors still see AC ground, so the ac reference of the loop-gain measurement is unchanged.

qvco_start now fails (exit 1) when the tap swing is under 0.1 V, instead of measuring a loop gain at no frequency.

## Results

qvco_start, schematic, bench vbp 0.5 V and 20 uA ibias:

| Run | Band | Start-up | Tap swing (diff.) | Loop gain | QVCO current | Varactor oxide peak |
|---|---|---|---|---|---|---|
| ss_cold, before | 28 | none in 80 ns | 15 nV | not measured | 0.35 mA | 1.55 V |
| ss_cold, after | 28 | 32.4 ns | 0.77 V | 2.17 | 5.52 mA | 1.91 V |
| ss, before | 25 | 46.6 ns | 0.81 V | 2.10 | 6.30 mA | 1.73 V |
| ss, after | 25 | 16.5 ns | 0.77 V | 2.09 | 6.27 mA | 2.02 V |

The peak body forward bias is 0.27 V at ss_cold and 0.19 V at ss.

## Open

The faster start overshoots in amplitude before the gates settle, and at ss the varactor oxide peak went from 1.73 to 2.02 V at 18 ns, above the 1.95 V that the plan allows. The ff run of the earlier core already read 2.20 V (13.5 ns start-up), so the overshoot at start-up is not new, but ss now shows it too. Holding pgb while off at a level between vss and vbp, or limiting the amplitude while the gates settle, would address both corners. tt and ff were not rerun with this change.

In the IP, vbp comes from the bias block through about 50 kohm, so after each enable the gates settle to vbp with that source and not with the bench's 1 kohm.
