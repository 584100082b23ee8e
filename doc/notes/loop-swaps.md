# Closing the loop one block at a time

We closed the loop first with every block behavioural (`bench/behav/`) and a nominal QVCO of 4.000 GHz at vmid and +50 MHz/V. Then the transistor blocks were swapped in one at a time, each with the settling run of `tools/loop_bench` (`--assume-fit --skip-transistor`, 1200 ns, tt, run outside signoff with the cells of that moment).

| Run | Transistor blocks | start_error_ps | hold_ps | CPU time |
|---|---|---|---|---|
| all behavioural (1600 ns) | none | 116.3 | 0.02 | 6.5 min |
| swap 1 | loopfilter | 92.7 | 0.22 | 5.2 min |
| swap 2 | + bias | 92.7 | 0.24 | 8.2 min |
| swap 3 | + sspd | 76.6 | 0.73 | 11.3 min |
| swap 4 | + sspump | 95.5 | 0.11 | 15.7 min |
| swap 5 | + outbuf | 38.4 | 14.68 | 24.5 min |
| swap 6 | + refpath | 47.4 | 0.34 | 28.7 min |

Swap 5 broke lock for about 800 ns. These runs started every node from zero (uic), and the transistor output buffer's start-up threw vctrl from 0.85 to 0.92 V within the first reference cycle. The loop then slipped cycles before it caught. The runs now start from the operating point with vctrl held at its preset, and the reference starts once the buffer toggles. Swap 6 ran with the same start and locked, but its start error of 47 ps was under 50; the start was moved further from lock after it.

The first four swaps kept lock. The sspd swap slowed the tail of the step response: the sampler's RC lags the CML wave by some 30 degrees, and the start then sits further along the detector's sine. The first all-behavioural run started 116 ps from lock, close to the detector's unstable point, and took 800 ns to settle. The start was moved to about 110 degrees from lock after that.
