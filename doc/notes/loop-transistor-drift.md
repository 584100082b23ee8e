# Whole transistor loop slips during its start

In the second run of the loop bench (the whole transistor loop for ten reference cycles, tt), the delay from each reference edge to the next I crossing grew by about 37 ps every cycle, and one cycle slipped (32 and 31 VCO edges a reference cycle). The QVCO runs some 15 MHz below the fit for its first tens of nanoseconds: the short phase run before it read 3.985 GHz between 6 and 10 ns at the lock voltage that the fit gives for 4.000 GHz.

The likely cause is the class-C gate bias. The PMOS gates are AC-coupled through 0.5 pF and biased through 28 kohm, so their DC level follows the growing swing with a time constant of 14 ns, and the amplitude and frequency move with it for several of those. The fit reads each point between 4 and 9 ns after its start and misses that settling too. This is an inference from the time constants; the gate nodes were not saved in the run.

The loop bench now lets the QVCO settle for 50 ns, with the pump off, before the reference of the transistor run starts, and places the reference from the crossings it finds between 44 and 50 ns. A faster bias (a smaller resistor, at some cost in tank Q) would shorten that run again.
