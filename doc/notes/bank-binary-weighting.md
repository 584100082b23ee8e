# Bank bits not binary with equal unit MIMs

The first bank used one 3.2 um unit MIM in every bit. A scratch AC deck at tt (code 0 against each single bit, run before bank_caps existed) gave a step of 8.45 fF for bit 0 but 9.29 fF a unit for bit 5, so the MSB was 10% heavy and the 31 to 32 carry was about 1.4 LSB.

The cause is load that does not scale with the bit. Every bit carries its own pull-downs, bias resistor heads and resistor parasitic, and an nf=1 switch has unshared diffusion on both plates. A lone unit therefore carries about 0.9 fF more off capacitance than a unit of bit 5.

We trimmed the unit MIM per bit (3.28, 3.19, 3.155, 3.145, 3.14, 3.14 um) so that every bit adds 8.5 fF a unit. bank_caps at tt now gives 8.50, 17.00, 34.05, 68.07, 136.29 and 273.22 fF, and a carry step of 9.30 fF.
