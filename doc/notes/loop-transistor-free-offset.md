# Transistor run started off N fref

The ten-cycle transistor run started at the fit's lock voltage, where its QVCO ran 4.6 MHz (tt) and 5.8 MHz (ss) above 32 x 125 MHz with the reference held low. That is a drift of 9.2 and 11.6 ps a reference cycle, so most of the change of the error over the ten cycles was drift, and `transistor_correction_ok` passed at tt with the loop giving about 5 ps of its own.

## Cause

The fit and the transistor run read the same QVCO from different starts. The fit starts its tanks and taps at rough levels (0.6 and 0.36 V) and reads the period between 8 and 11.7 ns, while the tank's common mode is still falling onto its running level and the AC-coupled varactor gates follow it back through their bias resistors over some 150 ns (`qvco-varactor-oxide.md`). The transistor run starts from the fit's means, so its gates and taps begin near their DC levels.

We ran copies of the CI run's transistor decks of 7d4347a (extracted core and bank, signoff's header and `.spiceinit`) with the reference held low for 80 ns, and read the taps' frequency in 4 ns windows (`/work/runs/wt_transistor/free/tt` and `ss`, scratch):

| Corner | vctrl start | 2 to 6 ns | 10 to 14 ns | 46 to 50 ns | 78 to 82 ns |
|---|---|---|---|---|---|
| tt | 0.813 V | +4.62 MHz | +4.92 MHz | +5.39 MHz | +5.53 MHz |
| ss | 0.750 V | +5.67 MHz | +5.40 MHz | +5.88 MHz | +5.94 MHz |

The offset is the deck's own and holds within 1 MHz over the run. The QVCO's start kicks vctrl 50 mV up within 0.2 ns at tt (the varactors' charge at full swing), and vctrl returns onto C1's node with R C2 (about 7 ns). The varactor taps vb1 and vvb drop by 7 and 4 mV at the same kick and recover over the whole run, which is the slow rise of 0.6 to 0.9 MHz after 6 ns.

## Fix

The bench now runs the transistor deck once up to ton (5 ns) with the reference held low, at the fit's lock voltage, reads the taps' frequency over ten periods before ton, and starts the ten-cycle run at the lock voltage moved by that offset over the fit's Kvco. The run measures its free-running frequency the same way before its first reference edge, and the bench prints the offset as `transistor_free_offset_mhz`. The short run costs one operating point and 5 ns of the whole top level, in series with the ten-cycle run.

We kept the fit as it is. Reading it after the taps settle would take some 150 ns a point, and faster taps would change the drawn core and every QVCO bench.

## The loop's own share

`loopmeas --share` judges the correction against the drift that the run measured before its first edge. The error at the last reference edge is compared with the first error carried on by ten cycles of that drift (N/f less 8 ns a cycle), and what is left is the loop's own correction. The model's step response (`boxqlock_model --step`) from the same first error over ten cycles, on the bench's own parameter file, gives the correction that the loop should make. `transistor_loop_share` is the ratio, positive when the loop opposes the error, and must be at least 0.5.

The drift after the first edge is not the drift before it. At tt the free-running QVCO sped up by about 0.6 MHz between the pre-edge window and the middle of the run, which is some 10 ps over ten cycles against a loop correction near 30 ps, so the share carries an error of about a third either way.
