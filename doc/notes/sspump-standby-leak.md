# sspump: standby leakage into vctrl at 125 C

With en low the pass gates are open and the output nodes ou and od float. A scratch .op at ss and 125 C with en low gave 12.7 nA into vctrl, then 6.3 nA once the absorbing diodes were disabled too, against 5 nA for the whole vctrl node.

The current came from the n-well junctions of the low-Vt PMOS mirrors and cascodes. With every device off, their floating diffusions charged ou to about 1.6 V, and the low-Vt pass gates passed that into vctrl.

A header (xph) now cuts the mirror sources, and xa4c and xdac hold a4 and da at vss when disabled, so that junction current goes to ground. The same scratch .op gives -0.14 nA at ss and 125 C.
