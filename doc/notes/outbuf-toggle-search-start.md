# outbuf_drive: Q buffer stuck at the start of the toggle search

The first toggle search in outbuf_drive at tt (schematic) passed every step on the I buffer and failed the first steps on the Q buffer, whose outputs sat at a rail for about 10 ns and then ran at a skewed duty cycle.

The Q taps are cosines, so at t = 0 they stepped from the tap's DC level to a crest. The step passed through the input coupling capacitors and moved the preamp gates by about 0.3 V, which then recovered with the 150 kohm bias resistors (about 15 ns). The I taps start at a zero crossing and saw no step.

The swing source now ramps from zero over the first 2 ns, in all four runs of the bench, and the first step of the search lasts 4 ns. The Q buffer then tracks the I buffer at every step (duty within 0.01 of each other down to 0.08 V).
