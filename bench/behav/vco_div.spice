* Behavioural QVCO with its dividers, for the settling run. f(vctrl) is a
* quadratic fitted to the qvco_tune bench at the run's corner; phase is in
* cycles relative to fnom*t so that the state stays small.
.subckt behav_vco_div ti_p ti_n tq_p tq_n vctrl div4 div32 vdd vss
+ fnom=4e9 f0=4e9 kv=50e6 k2=0 v0=0.85 amp=0.6 vcm=0.9 ph0=0 d4=0.3 d32=0.5 rout=150

* PHASE
cph dph vss 1
bph vss dph i={f0 - fnom} + {kv}*(v(vctrl) - {v0}) + {k2}*(v(vctrl) - {v0})*(v(vctrl) - {v0})
.ic v(dph)={ph0}

* TAPS
bip xip vss v={vcm} + {amp}*sin(2*pi*({fnom}*time + v(dph)))
bin xin vss v={vcm} - {amp}*sin(2*pi*({fnom}*time + v(dph)))
bqp xqp vss v={vcm} - {amp}*cos(2*pi*({fnom}*time + v(dph)))
bqn xqn vss v={vcm} + {amp}*cos(2*pi*({fnom}*time + v(dph)))
rip xip ti_p {rout}
rin xin ti_n {rout}
rqp xqp tq_p {rout}
rqn xqn tq_n {rout}

* DIVIDERS
* Rising edges d4 and d32 cycles after the VCO cycle that starts a count.
bd4 div4 vss v={v(vdd)/2}*(1 + tanh(6*sin(2*pi*({fnom}*time + v(dph) - {d4})/4)))
bd32 div32 vss v={v(vdd)/2}*(1 + tanh(40*sin(2*pi*({fnom}*time + v(dph) - {d32})/32)))
.ends behav_vco_div
