# refpath: pump pulse wider than the div4 period

A scratch run of refpath_edges at tt with x1 alone gave a pulse of 1.0228 ns against the 1.000 ns div4 period, 22.8 ps too wide.
Both pulse edges leave the same dfrtp_1, but its output falls 6 to 16 ps later than it rises, depending on its load, and the kit buf_2 behind it added the rest.
We replaced buf_2 with two inverters of our own and made the nfet of the output inverter wider than the usual ratio (4/3 instead of 2/1), so the falling path catches up.
refpath_edges at tt now gives -1.6, -1.4 and -1.5 ps at the three div4 phases.
The residual follows the p/n balance of the driver (about 10 ps per um of that nfet). refpath_edges gives -4.8 ps at ss and -3.5 ps at ff.
