boxqlock settling from a phase step, fitted behavioural QVCO and dividers
.include ../ip/outbuf.spice
.include ../ip/refpath.spice
.include ../ip/sspd.spice
.include ../ip/sspump.spice
.include ../ip/loopfilter.spice
.include ../ip/fll.spice
.include ../ip/bias.spice
.include behav/vco_div.spice
.include behav/boxqlock_settle.spice

* QVCO fit at this corner, the start phase in VCO cycles and the side of the
* kit capacitor that stands for the QVCO's control input
.param f0=4e9
.param kv=45e6
.param k2=0
.param amp=0.55
.param vcm=0.95
.param d4=0.3
.param ph0=0
.param wvar=15
.param vlock=0.85
.param tref=4.1n
.param tstop=600n

* SUPPLY
vdd vdd 0 {vdd}

* REFERENCE
vref_src ref_src 0 pulse(0 {vdd} {tref} 50p 50p {4n-50p} 8n)
rref ref_src ref 200

* CONTROL LEVELS
von on_src 0 {vdd}
voff off_src 0 0
ron_bias on_src bias_en 1k
ron_vco on_src vco_en 1k
ron_div on_src div_en 1k
ron_ss on_src ss_en 1k
ron_pump on_src pump_en 1k
roff_fll off_src fll_en 1k
roff_clear off_src fll_clear 1k
roff_preset off_src preset 1k
rb0 off_src b0 1k
rb1 off_src b1 1k
rb2 off_src b2 1k
rb3 off_src b3 1k
rb4 off_src b4 1k
rb5 off_src b5 1k

* IP
xtop ref i ib q qb b0 b1 b2 b3 b4 b5 bias_en vco_en div_en ss_en pump_en fll_en fll_clear preset
+ up_seen dn_seen seq_ok div32 clk vctrl vdd 0 boxqlock_settle f0={f0} kv={kv} k2={k2} amp={amp} vcm={vcm}
+ ph0={ph0} d4={d4} wvar={wvar}

* OUTPUT LOADS
cl_i i 0 100f
cl_ib ib 0 100f

* START
.ic v(xtop.xlf.nz)={vlock} v(vctrl)={vlock}

* ngspice can fail on the last step of a run, so the run is paused at tstop
* and the transient is declared 1 ns longer.
vtime_stop time_stop 0 {tstop}

.options klu
.save v(ref) v(i) v(vctrl)
* 10 ps steps, 25 a VCO period. The behavioural QVCO's phase is an integral,
* which trapezoidal steps follow without a tank's frequency error. Against 5 ps
* steps on the same decks at tt, ss and ff, start_error_ps moved by 1.1, 0.6
* and 0.5 ps and hold_ps by 0.06, 0.01 and 0.63 ps (ff lower), at a third of
* the CPU time.
.tran 10p {tstop+1n} 0 10p

.control
set num_threads=1
let t_stop = @vtime_stop[dc]
stop when time > $&t_stop
run
set wr_singlescale
set wr_vecnames
wrdata loop_settle.table v(ref) v(i) v(vctrl)

* TIME POINTS AND ITERATIONS, FOR THE BENCH'S COST
rusage tranpoints accept rejected traniter trantime
.endc

.end
