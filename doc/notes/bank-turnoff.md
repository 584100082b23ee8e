# Slow MSB turn-off

Bit 5 took far too long to return its plates to vdd after b5 fell. The first run of the bank_caps deck (ngspice at tt, scratch copy) had the plate still short of 95% of vdd when b5 rose again 100 ns later, and a scratch transient showed bias5 at only 0.86 V 20 ns after the edge.

The cause was the bias inverter. It was minimum size in every bit, but the bit 5 resistors are 19 kohm each and draw about 170 uA at the start of turn-off, more than a 0.42 um pfet can source.

We scaled the inverter with the bit (pfet 1, 2 and 4 um for bits 3 to 5) and the plate pull-downs with it. bank_caps at tt now gives t_off_settle_ns = 59.2 and t_on_settle_ns = 4.9.
