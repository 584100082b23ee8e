# QVCO frequency still moving 40 ns after the enable

A first grid run raised the QVCO's enable at 0.2 ns and read the frequency at 40 ns (tt, code 32, vctrl 0.85 V, real buffers, schematic). It read 4.0080 GHz and was still falling by about 0.1 MHz every 2 ns. The same point started with the enable already high in the operating point, and the tanks kicked apart, read 4.0024 GHz at 10 ns.

The varactor gate bias string is switched by the enable, and the gates settle through their bias resistors. The kick also came before the tails were on, so the start took some 20 ns.

Fix: the grid, supply and bias runs start from the operating point with the enable high and a 0.4 pC kick, Q a quarter period after I. They run 7 ns, and the frequency is extrapolated from three 2 ns windows, since the class-C gate bias still creeps with its 14 ns time constant. One run a corner keeps the enable edge and a 2 fC kick, and gives only the start time.
