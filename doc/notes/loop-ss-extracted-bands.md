# Loop at ss with the drawn blocks extracted

With the QVCO core and the bank simulated from their extraction, the CI run of 2866226 missed two rows at ss that the schematic had met.

## loop_bw

The model read 2.36 MHz at ss, against 3 to 8 MHz, at code 6, whose lock voltage is 1.10 V and Kvco 26.0 MHz/V. The extraction puts about 0.5 pF more on each tank node, and the bands moved down about 9 %. At ss, 4.000 GHz now lies in the lowest codes (code 0 spans 4.057 to 4.107 GHz), and the neighbour band that the search can end on locks high on the varactor curve, where its slope falls (69, 72, 54 and 28 MHz/V over the four steps of the vctrl grid at code 0). tt (6.23 MHz) and ff (7.00 MHz) are met.

Not fixed. The varactors' taps can't rise without their oxide passing 1.95 V (doc/notes/qvco-varactor-oxide.md), and a larger loop gain would take ff past 8 MHz. The fix is more frequency at ss: less parasitic capacitance on the taps and tanks (doc/notes/qvco-core-extracted-frequency.md) or a smaller bank, which would also widen range_high's 11 MHz of margin at ss.

## transistor_correction_ok

The whole transistor loop at ss started 41.9 ps from lock and ended its ten cycles at -52.7 ps. Its QVCO ran free at 4.0058 GHz at the fitted lock voltage, 5.8 MHz above N fref, a drift of about 11.6 ps a cycle that the 2.4 MHz loop does not take out in ten cycles. The fit reads the QVCO 11 ns after its start, while the varactor gate taps settle over about 150 ns, which is the likely source of the offset. This was not confirmed by a run, and it is not fixed.
