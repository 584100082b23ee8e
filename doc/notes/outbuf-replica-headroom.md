# outbuf: replica loop saturated

The first replica loop drove the tail gates from its OTA through a 2 um pfet and a diode. In a scratch copy of outbuf_drive at tt the replica node settled at 1.62 V instead of vref (1.4 V) and the CML stage ran at half its current. The OTA output had hit its own tail node at 0.51 V, and the 2 um pfet, with only 0.3 V of overdrive there, could not feed the diode enough current.

The pfet is now 10 um, and the pair and tails were widened so that the tail gate sits near 0.95 V. The replica node now sits 30 mV below vref, which is the OTA's systematic offset.
