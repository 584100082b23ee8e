# bias: time-step failure on enb at the end of a QVCO run

The model bench at tt and 125 C stopped in its QVCO run `qvco_c0_v085` (code 0, vctrl 0.85 V, 7 ns) with:

```
Timestep too small; time = 7e-09, timestep = 6.25e-24: trouble with node "xbias.enb"
```

We reran that deck by hand with the same header, netlist and ngspice start-up file (`ngbehavior=hsa`), and it failed the same way. Without `ngbehavior=hsa` it completed.

The bias block is not the cause. Its enable is held at vdd from the start of that run, so enb has no edge in it, and the failure follows the stop time:

- The last accepted time point was 7e-9 s less 1.09e-22 s. The run takes every step at its 5 ps maximum, and the sum of 1400 steps falls short of the stop time by that rounding residue. ngspice then tries a final step of about 1e-22 s, can't converge on it, cuts it to 6.25e-24 s and aborts.
- With the stop time moved to 7.3 ns the same deck failed at 7.3 ns on `ven#branch`, the QVCO enable source. At 7.1 ns it failed on the body node of xc6 in the bias block. Over 12 stop times from 6.1 to 8.1 ns it failed 3 times.
- Making the wire load on vbp 11 fF instead of 10 fF, which leaves the bias block alone, gave no failure at any of the same 12 stop times.
- Extending the transient by half a step (7.0025 ns) with the old bias block completed.

The node that ngspice names is whichever node fails the convergence test first on that tiny step. The deep n-well diode failures in `loop-last-step.md` look like the same effect.

The pull-up change of `bias-pullup-pclm.md` happens to remove the failure in this deck (the run ends exactly on 7 ns), but any small change in the circuit does that, so it is not a fix. The fix belongs in the QVCO deck of the model bench (`bench/model/qvco_freq.sp`). Its stop time should not be an exact multiple of the maximum step, or the deck should run past the stop time and pause there as the loop decks do.

With the new block, the model bench at tt and 125 C completed all of its ngspice runs, `qvco_c0_v085` among them. The loop model then stopped on a cold start with no lock within 40 us (shift 2/4 step, seed 8, bank 27, status 0x85), so that run gave no relock figure.
