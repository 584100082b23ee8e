# bias: start-up pull-up outside the model's range at ss

A hand run of bias_op at ss (the signoff deck and netlist, ngspice without `ng_nomodcheck`) aborted before the operating point:

```
Fatal: Pclm = -0.00102272 is not positive.
    model xb.xsu1:pshort_model.41 of device instance m.xb.xsu1.msky130_fd_pr__pfet_01v8
```

signoff's own runs passed only because its start-up file turns the model check off.

The weak pull-up xsu1 was a pfet_01v8 at w=0.42 l=20. The ss parameters give that bin a negative Pclm at l=20, so the device sits outside the model's valid range there. A single-device check at 1.8 V (gate at 0 V, drain at 0.2 V) showed the failure only at w=0.42 l=20 and w=1 l=8 to 20 among the sizes we tried. w=0.42 l=8, w=0.55 l=8 and w=0.55 l=20 pass at ss, tt, ff and tt at 125 C.

xsu1 is now w=0.55 l=20. We also tried two w=0.42 l=8 devices in series, which gave the same bias outputs but a start-up slower by about 12 ns (94.9 ns against 83.1 ns at tt), so the single wider device was kept. The pull-up now draws about 0.7 uA at tt instead of 0.54 uA.

The same hand run at ss with the new block passes the model check and prints the same figures as signoff. bias_op through signoff, schematic, before and after the change:

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| i_vco_ua (every output) | 20.3582 | 20.3582 | 21.121 | 21.121 | 20.7926 | 20.7926 |
| vbp (V) | 0.505324 | 0.505324 | 0.481349 | 0.481349 | 0.529794 | 0.529794 |
| vbb (V) | 0.0274895 | 0.0274895 | 0.027399 | 0.027399 | 0.0280185 | 0.0280185 |
| vmid (V) | 0.845403 | 0.845403 | 0.856008 | 0.856008 | 0.852107 | 0.852107 |
| vref_drop (V) | 0.399186 | 0.399186 | 0.402022 | 0.402022 | 0.404465 | 0.404465 |
| gm_r_product | 0.837347 | 0.837347 | 0.838495 | 0.838495 | 0.8401 | 0.8401 |
| i_vdd_ma | 0.259985 | 0.260131 | 0.247562 | 0.247739 | 0.286842 | 0.286995 |
| t_start_ns | 83.0721 | 73.4933 | 90.6943 | 77.3636 | 72.9567 | 65.6987 |

The outputs, vbp, vbb, vmid and vref do not move at any corner. The supply rises by about 0.15 uA, and the start-up is 7 to 13 ns faster.
