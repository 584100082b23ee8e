# QVCO benches: no operating point

Every QVCO deck fell back on a transient operating point. The ngspice log of the first bank bench at tt showed gmin and source stepping failing on every point, with "singular matrix: check node gi_p", and each point spent several seconds before its transient started.

The cause is the stand-in for the buffer input. The CML gate capacitor (gi_p and its three siblings) sits between two kit capacitors with no DC path, so the node is undefined at DC.

The bank and qvco_start benches now bias each CML gate node through 100 kohm of res_xhigh_po to ground, as the real gate is biased through a resistor. The operating point then converges directly.
