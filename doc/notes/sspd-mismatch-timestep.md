# Sampler stops the qvco bench under mismatch

With a sampling edge on smp, mismatch samples of the `qvco` bench at tt stopped with "timestep too small" inside sspd, at a sampling edge. The bench now holds smp high (the sampler tracking, its heaviest load on the CML stage), and every sample runs.

We reproduced it in scratch copies of the `qvco` bench at tt with smp pulsed every 4 ns from its 200 ohm source (50 ps edges), 16 fixed seeds, and the start-up file that signoff gives ngspice:

- seed 6 with the first sampler (6 um switches, 50 fF MIM) stopped at 18.03 ns, and seed 8 with the present one (16 um switches, no MIM) at 26.03 ns. Both times are the first point of a rising smp edge, where the pulse source has a breakpoint, and both runs cut the step to 6.25e-24 s with the trouble reported on the branch of the smp source.
- a 100 Mohm path from every hold node to ground let seed 6 run, but seed 8 then stopped at the same edge with the trouble on an internal body node of the I buffer (xbuf_i.xgtb).
- the same 100 Mohm on the CML nodes instead moved the seed 6 failure to 22.03 ns, on the source of a driver in the Q buffer (xbuf_q.xi4n_p).
- abstol = 1e-10 let seed 6 run.
- the output buffer driven from sine sources into both samplers, with 20 smp edges in each of 16 seeds, ran cleanly with either sampler.

The failure sits at a breakpoint of the ideal smp source, and the node that fails to converge moves between blocks with any small change to the circuit. It follows the source edge and the QVCO and buffer context, not a device or node of the sampler, so the sampler was not changed for it. The cause is not found beyond that, and it is not fixed. `detector_gain` with 16 mismatch samples at tt, which puts real sampling edges on the present sampler and pump, ran every sample. Its charge per radian spread from -11.5% to +15.9% of the design value (sigma 9.2%, schematic), which the loop's bandwidth will carry as well.
