# vctrl_window bench: a dc sweep that stepped gmin at every point

## Seen

The first `vctrl_window` bench swept vctrl from 0.3 to 1.4 V in 1 mV steps with a dc analysis. Under signoff it took 7.9 minutes at tt and 5.3 minutes at ff, and its log held over 7000 lines of gmin stepping. The same deck run by hand outside signoff took 1.7 s. The first version also ran the sweep from a `.control` block, so its `.meas ... param=` lines were evaluated twice and printed `failed` the second time, and the rows had no figure.

## Cause

signoff runs ngspice in its hs/a compatibility mode. In that mode every point of a dc sweep over the bias block (with its start-up devices) restarted with dynamic gmin stepping, which failed, and then true gmin stepping. A scratch copy with the comparators taken out, the bias block alone, still did it at every point (444 gmin notes in 110 points), so the sweep and not the comparator was the cause.

## Fix

The bench ramps vctrl at 10 mV/us in a transient (20 ns steps), where each step starts from the last and converges at once. It takes about 2 s a corner. The ramp reads the trip points about 1 mV late against the dc sweep at ff (1.0405 against 1.0395 V), well inside the 20 mV that the rows allow. The `.control` block is gone, as in the other dc benches.
