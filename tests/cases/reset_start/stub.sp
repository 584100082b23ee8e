reset_start measurement on a stub top level of known tank frequency and output
* The tank runs at ftank from the start. i is held low until on_ns after vco_en (18 ns) and
* then toggles at rate times the tank frequency between i_lo and i_hi, except while it is
* held low for gap_ns from gap_at_ns after vco_en.
.param ftank=4e9 rate=1 on_ns=300 i_lo=0 i_hi=1.8 gap_at_ns=2000 gap_ns=0
.param t_on={(18 + on_ns)*1e-9} t_gap={(18 + gap_at_ns)*1e-9} t_back={(18 + gap_at_ns + gap_ns)*1e-9}

Vdd vdd 0 1.8

* TANK
.subckt tank_stub
Bp i_p 0 v = 0.4*sin(2*pi*{ftank}*time)
Bn i_n 0 v = -0.4*sin(2*pi*{ftank}*time)
Rp i_p 0 1k
Rn i_n 0 1k
.ends tank_stub
.subckt top_stub
xqvco tank_stub
.ends top_stub
xtop top_stub

* OUTPUT
Bi i 0 v = {i_lo} + (time > {t_on})*((time < {t_gap}) + (time > {t_back}))*({i_hi} - {i_lo})*0.5*(1 + tanh(6*sin(2*pi*{ftank}*{rate}*(time - {t_on}))))
Ri i 0 1k
