output_edges measurement on a stub top level of known tank frequency and outputs
* The tank runs at f0 - df code, so with the defaults code 15 is at 4.0085 GHz and code 16
* at 3.9884 GHz. Each output is a square wave at rate times the tank frequency between its
* low and high levels, with the levels and rate of the code-16 run set apart.
.param code=32 f0=4.31e9 df=20.1e6
.param ftank={f0 - df*code}
.param i_rate=1 i_lo=0 i_hi=1.8 i_rate16=1 i_lo16=0 i_hi16=1.8 i_phase=0.3
.param ib_rate=1 ib_lo=0 ib_hi=1.8 ib_rate16=1 ib_lo16=0 ib_hi16=1.8
.param q_rate=1 q_lo=0 q_hi=1.8 q_rate16=1 q_lo16=0 q_hi16=1.8
.param qb_rate=1 qb_lo=0 qb_hi=1.8 qb_rate16=1 qb_lo16=0 qb_hi16=1.8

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

* OUTPUTS
.param i_f={ftank*(code == 16 ? i_rate16 : i_rate)} i_l={code == 16 ? i_lo16 : i_lo} i_h={code == 16 ? i_hi16 : i_hi}
.param ib_f={ftank*(code == 16 ? ib_rate16 : ib_rate)} ib_l={code == 16 ? ib_lo16 : ib_lo} ib_h={code == 16 ? ib_hi16 : ib_hi}
.param q_f={ftank*(code == 16 ? q_rate16 : q_rate)} q_l={code == 16 ? q_lo16 : q_lo} q_h={code == 16 ? q_hi16 : q_hi}
.param qb_f={ftank*(code == 16 ? qb_rate16 : qb_rate)} qb_l={code == 16 ? qb_lo16 : qb_lo} qb_h={code == 16 ? qb_hi16 : qb_hi}
Bi i 0 v = {i_l} + ({i_h} - {i_l})*0.5*(1 + tanh(6*sin(2*pi*{i_f}*time - {i_phase})))
Bib ib 0 v = {ib_l} + ({ib_h} - {ib_l})*0.5*(1 - tanh(6*sin(2*pi*{ib_f}*time - 0.3)))
Bq q 0 v = {q_l} + ({q_h} - {q_l})*0.5*(1 + tanh(6*sin(2*pi*{q_f}*time - 1.87)))
Bqb qb 0 v = {qb_l} + ({qb_h} - {qb_l})*0.5*(1 - tanh(6*sin(2*pi*{qb_f}*time - 1.87)))
Ri i 0 1k
Rib ib 0 1k
Rq q 0 1k
Rqb qb 0 1k
