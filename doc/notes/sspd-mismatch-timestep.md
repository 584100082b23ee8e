# Sampler stops the qvco bench under mismatch

With smp driven from a pulse source (125 MHz, 200 ohm, 50 ps edges), 3 of the 16 mismatch samples of the `qvco` bench at tt stopped with "timestep too small" at an edge of smp, each time naming a different node (samples 3, 7 and 9, in the pump, the Q buffer's gain loop and a clamp).

## What the runs showed

We reproduced it in scratch copies of the bench, one seed a run, on the leaves of the outbuf commit before its power trim. They had signoff's model header but ngspice's default start-up settings (without ngbehavior=hsa), so their draws are not signoff's samples of the same number. Seed 7 stopped at 29 ns and seed 9 at 25 ns, both at the first point of an smp ramp, while seed 3 ran. A dump of every node of seed 9 from 24.7 ns to the stop shows the step at its 5 ps limit right up to the breakpoint, so the trouble starts before the edge moves anything.

- Seed 9 ran to the end with smp from a sine source, and with gear integration (diagnosis only), all else unchanged.
- In the dump, the kit's internal body nodes (the body resistance network of each transistor) ring from step to step under trap. The largest ringing is in the buffers' dummy flop, whose nodes dqb and d3 swing down to -0.44 V every cycle. dqb is the drain of xd8 and nothing else, so the falling edge of out_n pulls it below ground through the gate overlap and its drain junction clamps it.
- The sampler's hold nodes sit at 2.09 to 2.11 V during hold, 0.3 V above vdd. The 16 um switch leaves its channel charge and overlap kick on about 35 fF, which forward-biases the switch drains.
- One change at a time on seed 9: a pull-up on dqb (a copy of xf7 in the dummy flop) let seeds 7 and 9 run. Half-size dummy switches in the sampler moved the stop from 25 ns to 33 ns. An nfet bias switch in the buffer (its ibias input then at 0.26 V instead of -9 V) moved it to 21 ns.
- With the dqb pull-up, 14 seeds of the settled-start bench ran, but seed 9 then stopped at 21 ns with the trouble on the smp source's own branch.

## Cause

No single node is at fault. Every forward-biased junction (the dummy flop, the hold nodes, the coupled bodies) drives current through a stiff body network that trap leaves ringing. At a breakpoint of the pulse source, ngspice restarts at first order with a tenth of the step, and there the Newton and truncation tests fail on whichever node rings most. Any small change moves the failure, so the named node is only where the solver gave up.

## Fix

The bench now makes smp with devices. A 125 MHz sine through 200 ohm is squared up by three inverters (62 ps rise into both samplers and 10 fF of wire), the way the reference path squares up its input. The edges are real and the pulse source's breakpoints are gone. Seed 9 ran with a two-inverter version of it, with and without the dqb pull-up. With the final drive, all 16 of signoff's samples at tt ran to the end in two runs (schematic, reading from 20 ns on the outbuf of its power trim, and from 26 ns after the QVCO's gate-bias change, figures in "qvco bench: settled start"). On the first of those leaves, the former bench with its pulse clock still stopped at 25 ns on signoff's sample 3.

The sampler is unchanged. Half-size dummy switches would cancel the hold pedestal, but they add about 5 fF to each hold node in track and move the detector gain, so they wait for a run of `detector_gain`.

## Still open

- The dummy flop in outbuf lacks the pull-up that xf7 gives fqb in the real flop. dqb floats and is pumped below ground every cycle, which forward-biases xd8's drain junction in every design run, not only in this bench.
- Decks that drive a pulse source into the whole QVCO still meet the same failure at breakpoints ("Loop decks fail on a time step in the deep n-well diode").
