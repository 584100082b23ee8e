# outbuf: current with en low

A scratch operating point at tt with en low and an nfet mirror standing in for the bias sink showed 0.42 mA still drawn. Two paths were found.

- Both first inverters were held high, so out_p and out_n both rested low and the cross-coupled pair fought stage 2. a1_n is now held low instead, so out_n rests high.
- vg was pulled to vss while the gain loop's followers floated high. Current then ran from the OTA's pfet load through the input pairs into the pull-down. The pull-down was removed, and vg now starts near the top gain when enabled.

The same operating point now shows 7 nA.
