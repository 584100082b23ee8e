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
.param ton=20n
.param target=700p
.param offset=30p
.param tstop={ton+81.5n}
.param kick_ma=10

* Slow nodes at the end of the fit at the lock voltage
.param tank_i=0.6
.param tank_q=0.6
.param tap_ip=0.36
.param tap_in=0.36
.param tap_qp=0.36
.param tap_qn=0.36
.param gain_i=1.2
.param peak_i=1.0
.param mid_i=1.2
.param cm_i=1.5
.param gain_q=1.2
.param peak_q=1.0
.param mid_q=1.2
.param cm_q=1.5

* SUPPLY
vdd vdd 0 {vdd}

* REFERENCE
* Held low until the control block below places its first edge.
vref_src ref_src 0 pulse(0 {vdd} 1 50p 50p {4n-50p} 8n)
rref ref_src ref 200

* CONTROL LEVELS
* Levels through 1 kohm. The sampler is on from the start and the pump from
* 0.1 ns, so their bias has settled when the first reference edge comes. With
* the reference held low they do nothing. With the pump enabled in the
* operating point, gmin and source stepping failed at ff with the drawn blocks
* extracted, while each ff start tried with it off converged.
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
ron_bias on_src bias_en 1k
ron_vco on_src vco_en 1k
ron_div on_src div_en 1k
ron_ss on_src ss_en 1k
vpump pump_src 0 pulse(0 {vdd} 0.1n 0.1n 0.1n 1 2)
ron_pump pump_src pump_en 1k
roff_fll off_src fll_en 1k
roff_clear off_src fll_clear 1k
roff_preset off_src preset 1k

* IP
xtop ref i ib q qb b0 b1 b2 b3 b4 b5 bias_en vco_en div_en ss_en pump_en fll_en fll_clear preset
+ up_seen dn_seen seq_ok vctrl_high vctrl_low div32 clk vctrl vdd 0 boxqlock

* OUTPUT LOADS
cl_i i 0 100f
cl_ib ib 0 100f
cl_q q 0 100f
cl_qb qb 0 100f

* START
* vctrl and C1 start at the lock voltage, and the tanks, taps and the buffers'
* gain control at their means in the fit, so the QVCO and the buffers begin
* near their running state. The tanks are kicked as in the fit. The class-C
* gates, the tails and the buffers' pair inputs are left to the operating
* point. Held at their means they left the ff operating point unsolved, and
* they settle within the start.
.ic v(xtop.xlf.nz)={vlock} v(vctrl)={vlock}
.ic v(xtop.xqvco.i_p)={tank_i} v(xtop.xqvco.i_n)={tank_i} v(xtop.xqvco.q_p)={tank_q} v(xtop.xqvco.q_n)={tank_q}
.ic v(xtop.ti_p)={tap_ip} v(xtop.ti_n)={tap_in} v(xtop.tq_p)={tap_qp} v(xtop.tq_n)={tap_qn}
.ic v(xtop.xobi.vg)={gain_i} v(xtop.xobi.pk)={peak_i} v(xtop.xobi.vm)={mid_i} v(xtop.xobi.cmx)={cm_i}
.ic v(xtop.xobq.vg)={gain_q} v(xtop.xobq.pk)={peak_q} v(xtop.xobq.vm)={mid_q} v(xtop.xobq.cmx)={cm_q}
iki xtop.ti_n xtop.ti_p pulse(0 {kick_ma*1m} 100p 10p 10p 40p 1)
ikq xtop.tq_n xtop.tq_p pulse(0 {kick_ma*1m} 162.5p 10p 10p 40p 1)

* TIMES FOR THE CONTROL BLOCK
* The control language can't read .param values, so each rides on a source.
* ngspice can fail on the last step of a run, so the run is paused at tstop
* and the transient is declared 1 ns longer.
vtime_on time_on 0 {ton}
vtime_target time_target 0 {target}
vtime_offset time_offset 0 {offset}
vtime_stop time_stop 0 {tstop}

* A 1 Tohm shunt on every node lets the ff operating point converge from the
* held start, where gmin and source stepping both failed without it.
* Currents converge to 0.1 nA instead of 1 pA, while voltages still converge
* to 1 uV. At tt that took a tenth of the Newton iterations off the transistor
* run and left the QVCO's frequency the same to seven digits.
.options klu rshunt=1e12 abstol=1e-10
.save v(ref) v(i) v(vctrl) v(vdd) i(vdd) v(xtop.ti_p) v(xtop.ti_n)
* 10 ps steps, 25 a VCO period. Trapezoidal steps run an LC tank slow by
* (omega h)^2/12, about 21 MHz at 10 ps against 5 MHz at the 5 ps of the block
* benches; the fit and the transistor run share the step, so the transistor
* run starts at the lock voltage of its own numerics, at 0.6 of the CPU time.
.tran 10p {tstop+1n} 0 10p

.control
set num_threads=1
let t_on = @vtime_on[dc]
let t_target = @vtime_target[dc]
let t_offset = @vtime_offset[dc]
let t_stop = @vtime_stop[dc]
let t_window = t_on - 5.5n

* QVCO START, REFERENCE HELD LOW
* The free-running frequency is read on the taps over twenty periods in the last
* 5.5 ns before ton. A run with tstop at ton ends there, for the bench to correct vlock.
stop when time > $&t_on
run
meas tran supply find v(vdd) at=$&t_window
let half = supply/2
let tap_diff = v(xtop.ti_p) - v(xtop.ti_n)
meas tran pre_period trig tap_diff val=0 td=$&t_window rise=1 targ tap_diff val=0 td=$&t_window rise=21
meas tran pre_last when v(i)=$&half rise=9 td=$&t_window
meas tran pre_vctrl avg v(vctrl) from=$&t_window to=$&t_on
let per = pre_period/20
let pre_frequency = 1/per
print pre_frequency pre_vctrl

if t_stop > t_on
* FIRST REFERENCE EDGE
* Aim the reference at an I edge far enough ahead that the reference edge
* still lies 0.3 ns in the future, extrapolated at the measured period.
  let aim = pre_last + per*ceil((t_on + t_target + t_offset + 0.3n - pre_last)/per)
  let edge = aim - t_target - t_offset - 25p
  print edge
  alter @vref_src[pulse] = [ 0 $&supply $&edge 50p 50p 3.95n 8n ]
  delete all

* TEN CYCLES IN LOCK
  stop when time > $&t_stop
  resume
  set wr_singlescale
  set wr_vecnames
  wrdata loop_transistor.table v(ref) v(i) v(vctrl) v(vdd) i(vdd)
end

* TIME POINTS AND ITERATIONS, FOR THE BENCH'S COST
rusage tranpoints accept rejected traniter trantime
.endc

.end
