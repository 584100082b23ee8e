.subckt sspd in_p in_n smp hold_p hold_n vdd vss
.ends sspd
