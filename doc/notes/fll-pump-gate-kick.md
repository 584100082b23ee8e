# fll: pump switches kicked the mirror gate line

The first pump put its switches in the sources of the current sources. While idle, the source node floated down to about 1.19 V (one threshold above the gate line), and each pulse pulled it back to vdd through the gate-source capacitance. A scratch copy of the fll_deadzone deck at tt showed the shared pfet gate line jump by 0.1 V at the start of an up pulse, and the up current took more than 5 ns to settle.

A dummy branch switched in antiphase only halved the kick (0.05 V), because the two source nodes move at different speeds. The floating node also leaked a tail of about 1 uA into vctrl after each pulse, and the charge per cycle was no longer linear in the phase lead (13.8 to 29 uA of slope between sweep points).

We moved to current steering. Both sources now run all the time and are switched either into vctrl or into a dump device to the opposite rail. The dump stops one threshold from its rail, so the idle drain sits inside the vctrl range and the gate line moves by 3 mV. The fll_deadzone run at tt now gives slopes of 19.75 uA (up) and 19.89 uA (down), and 0.004 fC at zero lead.
