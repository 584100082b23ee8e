boxqlock closed loop on transistors, started at the lock voltage
.include ../ip/qvco_core.spice
.include ../ip/bank.spice
.include ../ip/outbuf.spice
.include ../ip/divider.spice
.include ../ip/refpath.spice
.include ../ip/sspd.spice
.include ../ip/sspump.spice
.include ../ip/loopfilter.spice
.include ../ip/fll.spice
.include ../ip/bias.spice
.include ../ip/qvco.spice
.include ../ip/boxqlock.spice

* target is the delay from a reference edge to the next I edge in lock. The
* first reference edge is placed offset earlier than that against the QVCO.
.param vlock=0.85
.param code=32
.param tank_mid=0.81
.param tap_mid=0.36
.param kick=0.3
.param ton=16n
.param target=700p
.param offset=30p
.param tstop={ton+93n}

* SUPPLY
vdd vdd 0 {vdd}

* REFERENCE
* Held low until the control block below places its first edge.
vref_src ref_src 0 pulse(0 {vdd} 1 50p 50p {4n-50p} 8n)
rref ref_src ref 200

* CONTROL LEVELS
* Levels through 1 kohm. The sampling pump is switched on by the control block.
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit5={floor(code/32)-2*floor(code/64)}
vb0 b0_src 0 {bit0*vdd}
vb1 b1_src 0 {bit1*vdd}
vb2 b2_src 0 {bit2*vdd}
vb3 b3_src 0 {bit3*vdd}
vb4 b4_src 0 {bit4*vdd}
vb5 b5_src 0 {bit5*vdd}
rb0 b0_src b0 1k
rb1 b1_src b1 1k
rb2 b2_src b2 1k
rb3 b3_src b3 1k
rb4 b4_src b4 1k
rb5 b5_src b5 1k
von on_src 0 {vdd}
voff off_src 0 0
vpump pump_src 0 0
ron_bias on_src bias_en 1k
ron_vco on_src vco_en 1k
ron_div on_src div_en 1k
rss pump_src ss_en 1k
rpump pump_src pump_en 1k
roff_fll off_src fll_en 1k
roff_clear off_src fll_clear 1k
roff_preset off_src preset 1k

* IP
xtop ref i ib q qb b0 b1 b2 b3 b4 b5 bias_en vco_en div_en ss_en pump_en fll_en fll_clear preset
+ up_seen dn_seen seq_ok div32 clk vctrl vdd 0 boxqlock

* OUTPUT LOADS
cl_i i 0 100f
cl_ib ib 0 100f
cl_q q 0 100f
cl_qb qb 0 100f

* START
* vctrl and C1 start at the lock voltage. The I tank starts pulled apart, so
* the oscillation begins near its full swing and not from numerical noise.
.ic v(xtop.xlf.nz)={vlock} v(vctrl)={vlock}
.ic v(xtop.xqvco.i_p)={tank_mid+kick} v(xtop.xqvco.i_n)={tank_mid-kick}
* the taps at their running mean, as in the fit
.ic v(xtop.ti_p)={tap_mid+0.9*kick} v(xtop.ti_n)={tap_mid-0.9*kick}

* TIMES FOR THE CONTROL BLOCK
* The control language can't read .param values, so each rides on a source.
* ngspice can fail on the last step of a run, so the run is paused at tstop
* and the transient is declared 1 ns longer.
vtime_on time_on 0 {ton}
vtime_target time_target 0 {target}
vtime_offset time_offset 0 {offset}
vtime_stop time_stop 0 {tstop}

.options klu
.save v(ref) v(i) v(vctrl) v(vdd) i(vdd) v(xtop.ti_p) v(xtop.ti_n)
.tran 5p {tstop+1n}

.control
set num_threads=1
let t_on = @vtime_on[dc]
let t_target = @vtime_target[dc]
let t_offset = @vtime_offset[dc]
let t_stop = @vtime_stop[dc]
let t_window = t_on - 3n

* QVCO SETTLING, PUMPS OFF
stop when time > $&t_on
run
meas tran supply find v(vdd) at=$&t_window
let half = supply/2
let tap_diff = v(xtop.ti_p) - v(xtop.ti_n)
meas tran pre_period trig tap_diff val=0 td=$&t_window rise=1 targ tap_diff val=0 td=$&t_window rise=9
meas tran pre_last when v(i)=$&half rise=9 td=$&t_window
meas tran pre_vctrl avg v(vctrl) from=$&t_window to=$&t_on

* FIRST REFERENCE EDGE
* Aim the reference at an I edge at least 3 ns ahead, extrapolated at the
* measured period, and start the pumps with the edge still in the future.
let per = pre_period/8
let aim = pre_last + per*ceil((t_on + 3n - pre_last)/per)
let edge = aim - t_target - t_offset - 25p
let pre_frequency = 1/per
print pre_frequency pre_vctrl edge
alter @vref_src[pulse] = [ 0 $&supply $&edge 50p 50p 3.95n 8n ]
alter vpump dc = $&supply
delete all

* TEN CYCLES IN LOCK
stop when time > $&t_stop
resume
set wr_singlescale
set wr_vecnames
wrdata loop_transistor.table v(ref) v(i) v(vctrl) v(vdd) i(vdd)
.endc

.end
