# sspump: standard-Vt pass gates off at mid-supply

In the first scratch .op at tt with the pulse high, the output nodes sat 0.25 V away from vctrl at 0.85 V, and between pulses the up node rose to 1.71 V and the down node fell to 0.03 V.

The switches were sky130_fd_pr__pfet_01v8 and nfet_01v8 at mid-supply. The pfet_01v8 threshold is near 1 V at these lengths (a scratch sweep gave 20 uA at 1.27 V gate drive for 8/1), so the pfet half of each pass gate was off, and the nfet half had little drive left after body effect.

The pass gates are now nfet_01v8_lvt and pfet_01v8_lvt, and the switches of the absorbing diodes sit at the rail ends, where they have full gate drive. The same .op now gives 0.89 and 0.81 V on the two output nodes with the pulse high.
