# Buffer line of the bias block: operating points that did not converge

The bias block's buffer line (`outbuf-ss-cold-outputs.md`) first had an OTA with a MOSFET tail (w=2 l=2, gate on na) and an lvt pair at l=1. The block benches passed with it, but the whole sign-off run of commit aba4b8c (`.ci/run` on a clean clone) did not.

## What was seen

- `loop` at ff stopped with "the transistor run would start at vctrl = 1.663 V". The transistor deck's operating point failed in gmin and source stepping, and ngspice's transient operating point, which then took over, did not keep the held vctrl: it read 0.38 V in place of 1.00 V, so the free-running QVCO read 43.9 MHz low and the bench's correction ran out of the window.
- `vctrl_leak` took 111 to 161 s a corner instead of about 3 s, because every point of its DC sweep went through gmin stepping.
- The same transistor deck converged when run by hand outside signoff. signoff's run folder carries a `.spiceinit` with `ngbehavior=hsa`, and with that file beside the deck the failure came back every time.

## Cause

Scratch copies of the ff transistor deck, of `vctrl_leak` (7 points) and of the bias block alone with a DC sweep of an unconnected source, with the bias block changed one part at a time, all in the HSPICE-compatible mode:

| Bias block | ff loop deck, vctrl held at | `vctrl_leak`, points with gmin stepping |
|---|---|---|
| before the buffer line (c3580c5) | 1.00 V: converges | 2 of 19 |
| buffer line as at aba4b8c | 0.85, 0.95, 1.00 and 1.05 V: fails | 7 of 7 |
| without the OTA (outputs on na) | 1.00 V: converges | 1 of 7 |
| cascoded diode copy replaced by a plain diode | 0.85 to 1.05 V: converges | 7 of 7 with the resistor tail; 21 of 21 in the bias-alone sweep |
| without the 1 pF capacitor, or without the copy, or a standard-threshold pair, resistor tail | | 7 of 7 |
| resistor tail, OTA loop opened (both inputs on na) | | 6 of 7 |
| pair at l=2, MOSFET tail | 0.85 and 1.00 V: converges | 7 of 7 |
| 48 kohm resistor tail, pair at l=1 | 0.85 and 1.00 V: converges | 7 of 7 |
| 48 kohm resistor tail, pair at l=2 | 0.85 and 1.00 V: converges | 1 of 7 |

In the loop deck alone, removing both clamps of the line also converged while removing either one did not, so that deck tips on small changes. The DC sweeps do not: only the pair and the tail together cleared them. The mode's Newton iteration does not settle on this small pair with a MOSFET tail or at l=1, whether or not the loop around it is closed. Why the kit's models do that there was not found.

## Fix

The tail is a 48 kohm res_xhigh_po (w=0.35 l=6.4, about 4 uA) and the pair is lvt at w=4 l=2 (commit a4e5062). The buffers' current is the same to 0.1 % (`bias_op` on a4e5062: 19.94, 16.53 and 24.10 uA at tt, ss and ff, 18.40 uA at ss and -40 C and 22.39 uA at ff, 125 C and 1.71 V). The OTA has less gain-bandwidth, so the line settles later: in a scratch start-up run of the bias block alone at 125 C, the buffer output reaches 95 % of its final current 265, 356 and 191 ns after bias_en at tt, ss and ff, against 125, 171 and 95 ns before, with 5 to 7 % of overshoot. The buffers come on with vco_en, after the START wait.

## Results

`loop` at ff on a4e5062 (`signoff sim`, schematic blocks with the extracted core and bank): the transistor deck's QVCO ran +3.04 MHz from N fref at 1.00 V, and every loop row held. `vctrl_leak` at tt and 125 C took 15 s with two gmin steppings. `output_edges` at ss and -40 C still counted every edge. The whole sign-off run's figures are in the README.
