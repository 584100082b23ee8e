output_edges: QVCO outputs through the buffers, rail-to-rail edges against tank cycles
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
.include ../ip/vctrl_window.spice
.include ../ip/boxqlock.spice

.param code=32
* The whole top level's operating point fails gmin stepping at ss and -40 C.
* Source stepping, with a 1 Tohm shunt on every node, converges at every code.
.options method=trap rshunt=1e12 noopiter gminsteps=0

* SUPPLY
vdd vdd 0 {vdd}

* CONTROL LEVELS
* The bias, the QVCO and the divider are on from the operating point, and the
* filter's preset holds vctrl at vmid. Sampler, pump and helper stay off.
von on_src 0 {vdd}
voff off_src 0 0
ron_bias on_src bias_en 1k
ron_vco on_src vco_en 1k
ron_div on_src div_en 1k
ron_preset on_src preset 1k
roff_ss off_src ss_en 1k
roff_pump off_src pump_en 1k
roff_fll off_src fll_en 1k
roff_clear off_src fll_clear 1k
vref_src ref_src 0 0
rref ref_src ref 200

* BANK CODE
vb0 b0_src 0 {vdd*(floor(code/1)-2*floor(code/2))}
vb1 b1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb4 b4_src 0 {vdd*(floor(code/16)-2*floor(code/32))}
vb5 b5_src 0 {vdd*floor(code/32)}
rb0 b0_src b0 1k
rb1 b1_src b1 1k
rb2 b2_src b2 1k
rb3 b3_src b3 1k
rb4 b4_src b4 1k
rb5 b5_src b5 1k

* IP
xtop ref i ib q qb b0 b1 b2 b3 b4 b5 bias_en vco_en div_en ss_en pump_en fll_en fll_clear preset
+ up_seen dn_seen seq_ok vctrl_high vctrl_low div32 clk vctrl vdd 0 boxqlock
cl_i i 0 100f
cl_ib ib 0 100f
cl_q q 0 100f
cl_qb qb 0 100f

* START KICK
* A noiseless core stays at its balance point, so a charge kick across each
* pair of taps, Q a quarter period after I, starts it in the Q-lags-I sequence.
iki xtop.ti_n xtop.ti_p pulse(0 2m 20p 10p 10p 40p 1)
ikq xtop.tq_n xtop.tq_p pulse(0 2m 82.5p 10p 10p 40p 1)

.save v(i) v(ib) v(q) v(qb) v(vdd) v(xtop.xqvco.i_p) v(xtop.xqvco.i_n)

.control
set num_threads=1

* Figures live in the constant plot, so every one is set before the first run.
* ngspice can fail on a last step that lands on the 5 ps output grid, so each
* run ends half a step off it.
let low = 0
let high = 63
let step = 0
let f_search = -1
let f_low = 0
let f_above = 0
let near_code = -1
let code_above = -1
let k = 0
let t_first = -1
let t_last = -1
let vdd_run = 0
let tank_ghz = 0
let period = 0
let near_ghz = 0
let code16_ghz = 0
let edge_miss_max = 0

* BAND NEAREST 4.000 GHZ AT VMID
* Binary search for the lowest code at or below 4.000 GHz on six periods
* from the fifth rising crossing, then the nearer of that code and the one
* above it.
while low < high
  let middle = floor((low + high)/2)
  alterparam code = $&middle
  reset
  tran 5p 3.6025n
  let vt = v(xtop.xqvco.i_p) - v(xtop.xqvco.i_n)
  let f_search = -1
  meas tran per_search_$&step trig vt val=0 td=0.1n rise=5 targ vt val=0 td=0.1n rise=11
  let f_search = 6e-9/per_search_$&step
  if f_search le 0
    echo "error: no tank frequency at code $&middle"
    quit 1
  end
  if f_search le 4.0
    let high = middle
    let f_low = f_search
  else
    let low = middle + 1
    let f_above = f_search
  end
  let step = step + 1
end
let near_code = low
if near_code gt 0
  let code_above = near_code - 1
  if f_above eq 0
    alterparam code = $&code_above
    reset
    tran 5p 3.6025n
    let vt = v(xtop.xqvco.i_p) - v(xtop.xqvco.i_n)
    let f_above = -1
    meas tran per_above trig vt val=0 td=0.1n rise=5 targ vt val=0 td=0.1n rise=11
    let f_above = 6e-9/per_above
    if f_above le 0
      echo "error: no tank frequency at code $&code_above"
      quit 1
    end
  end
  if abs(f_above - 4.0) lt abs(f_low - 4.0)
    let near_code = code_above
  end
end
print near_code

* SETTLED EDGES
* Each code runs 20 ns, by when the outputs' peaks move by under 10 mV, and
* then 32 tank cycles. An output edge counts only when the output crosses
* 90 % of vdd on its way up and 10 % on its way down, so an output that
* toggles short of the rails misses every edge. Rises and falls are each
* counted over 32 tank periods that start half a period after the first of
* them, so that no edge sits at a window's boundary.
foreach run_code $&near_code 16
  alterparam code = $run_code
  reset
  tran 5p 29.5025n 0 5p
  let vt = v(xtop.xqvco.i_p) - v(xtop.xqvco.i_n)
  let t_first = -1
  let t_last = -1
  meas tran t_first_$&k when vt=0 rise=1 td=20n
  meas tran t_last_$&k when vt=0 rise=33 td=20n
  meas tran vdd_run_$&k avg v(vdd) from=20n to=29.5n
  let t_first = t_first_$&k
  let t_last = t_last_$&k
  let vdd_run = vdd_run_$&k
  if t_last le t_first
    echo "error: fewer than 33 tank cycles after 20 ns at code $run_code"
    quit 1
  end
  let period = (t_last - t_first)/32
  let tank_ghz = 1e-9/period
  echo "code $run_code: tank $&tank_ghz GHz"
  foreach out i ib q qb
    let w = vector(1)
    let w = v($out)
    let n = length(w)
    if n lt 100
      echo "error: no $out at code $run_code"
      quit 1
    end
    let t_at = time[1,n-1]
    let late = t_at ge t_first
    let above = w gt 0.9*vdd_run
    let below = w lt 0.1*vdd_run
    let rise_at = late*(above[1,n-1] gt above[0,n-2])
    let fall_at = late*(below[1,n-1] gt below[0,n-2])
    let rise_start = vecmin(rise_at*t_at + (1 - rise_at)) + period/2
    let fall_start = vecmin(fall_at*t_at + (1 - fall_at)) + period/2
    let ups = mean(rise_at*(t_at ge rise_start)*(t_at lt rise_start + 32*period))*(n-1)
    let downs = mean(fall_at*(t_at ge fall_start)*(t_at lt fall_start + 32*period))*(n-1)
    let miss = abs(32 - ups)
    if abs(32 - downs) gt miss
      let miss = abs(32 - downs)
    end
    if miss gt edge_miss_max
      let edge_miss_max = miss
    end
    let window = (t_at ge t_first)*(t_at lt t_last)
    let peak = vecmax(w[1,n-1]*window)
    let trough = vecmin(w[1,n-1]*window + (1 - window)*2*vdd_run)
    echo "code $run_code, $out: $&ups rises past 90 % and $&downs falls past 10 % in 32 cycles, $&trough to $&peak V"
  end
  if k eq 0
    let near_ghz = tank_ghz
  else
    let code16_ghz = tank_ghz
  end
  let k = k + 1
end
print near_ghz code16_ghz edge_miss_max
.endc
.end
