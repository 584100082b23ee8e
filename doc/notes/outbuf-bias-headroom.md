# outbuf: bias input below the bias block's headroom

Operating points of both buffers on the bias block (a scratch deck with the taps at their DC level) put ibias_obi at 0.258 V at tt, 0.231 V at ss and 0.314 V at ff. The bias block's outputs are cascoded sinks (xc2 over xo2) that hold their current only above about 0.45 V, so each buffer drew 19.9 uA at tt and 19.1 uA at ss, where the bias block's other outputs give 20.4 and 21.1 uA. outbuf_drive fed the buffers from ideal 20 uA sinks and could not show it.

## Cause

The bias input is the diode xbd, which sets pb, and the nfet switch xbsw between pb and ibias. At w=2 l=1 the diode needed about 1.5 V of source-gate voltage for 20 uA, so pb sat near 0.28 V and ibias a little below it.

## Fix

xbd and its copy xbm1 are now w=4 l=0.5, four times the W/L. The same scratch deck gives:

| Corner | ibias_obi before | Current before | ibias_obi after | Current after |
|---|---|---|---|---|
| tt | 0.258 V | 19.87 uA | 0.540 V | 20.36 uA |
| ss | 0.231 V | 19.14 uA | 0.529 V | 21.11 uA |
| ff | 0.314 V | 20.73 uA | 0.570 V | 20.79 uA |

A w=12 l=1 diode reaches about the same voltage, but it puts six times the gate area on pb. When the buffer is enabled the sink pulls pb down from vdd with its 20 uA, which takes about 2 ns at w=4 l=0.5 and about 12 ns at w=12 l=1, so the shorter device was kept.

outbuf_drive and outbuf_slope now take the buffers' ibias and vref from the bias block, with the wire loads of the top level, and outbuf_drive prints the operating point of both bias inputs (ibias_obi_v, ibias_obq_v, i_bias_i_ua, i_bias_q_ua). bias_op loads its outputs with pfet diodes, not buffers, so none of its figures move.

outbuf_drive (schematic) reads ibias_obi at 0.540 V at tt, 0.528 V at ss and 0.570 V at ff, with 20.36, 21.11 and 20.79 uA into each buffer.

In the top level the buffers' nb mirrors now carry the bias block's full current, 2.5 % more than before at tt and 10 % more at ss. The preamp tail and the gain loop follow nb, so the buffers' supply current rises with it. In outbuf_drive at tt one buffer draws 5.84 mA on the bias block's 20.36 uA against 5.81 mA on the old ideal 20 uA.
