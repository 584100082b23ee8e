# Detector run too slow for the corner budget

The detector deck (refpath, both samplers, the pump and the bias block, with the sine's phase walking across twelve reference cycles) took 87 s of CPU time at tt with 5 ps steps, over a third of what every measurement of a corner may take. With 20 ps steps it took 39 s, but the sampling instants and CML crossings were read up to 0.12 rad away from the 5 ps run, because a 27 ps edge is poorly resolved by 20 ps samples.

Fix: 10 ps steps and nine reference cycles (40 deg apart), which still gives the nine phases across the circle.
