outbuf_drive: I and Q buffers with samplers, dividers and 100 fF loads
.include ../ip/outbuf.spice
.include ../ip/sspd.spice
.include ../ip/divider.spice

.param amp=0.65 f0=4e9 tap_dc=0.9 search=0
.param s0={search ? 0.40 : amp} s1={search ? 0.32 : amp} s2={search ? 0.25 : amp}
.param s3={search ? 0.20 : amp} s4={search ? 0.16 : amp} s5={search ? 0.13 : amp}
.param s6={search ? 0.10 : amp} s7={search ? 0.08 : amp} s8={search ? 0.06 : amp}
.param s9={search ? 0.05 : amp}
.options method=trap

* SUPPLY AND BIAS
* Each buffer has its own 0 V meter so that only its current is counted.
Vdd vdd 0 {vdd}
Vmeter_i vdd vdd_i 0
Vmeter_q vdd vdd_q 0
Ven en 0 {vdd}
Vref vref 0 {vdd-0.4}
Ibias_i ibias_i 0 20u
Ibias_q ibias_q 0 20u

* QVCO TAPS
* Each tap is a sine through 100 ohm, and the Q taps lag the I taps by 90 deg.
* The swing source scales all four taps. It ramps up over the first 2 ns so that
* the Q taps, which start at a crest, do not step the input coupling, and it
* steps down only in the toggle search.
Vswing swing 0 pwl(0 0 2n {s0} 4n {s0} 4.25n {s1} 7n {s1} 7.25n {s2} 10n {s2} 10.25n {s3}
+ 13n {s3} 13.25n {s4} 16n {s4} 16.25n {s5} 19n {s5} 19.25n {s6} 22n {s6} 22.25n {s7}
+ 25n {s7} 25.25n {s8} 28n {s8} 28.25n {s9} 31n {s9})
Bi_p si_p 0 v = {tap_dc} + v(swing)*sin(2*pi*{f0}*time)
Bi_n si_n 0 v = {tap_dc} - v(swing)*sin(2*pi*{f0}*time)
Bq_p sq_p 0 v = {tap_dc} - v(swing)*cos(2*pi*{f0}*time)
Bq_n sq_n 0 v = {tap_dc} + v(swing)*cos(2*pi*{f0}*time)
Ri_p si_p i_p 100
Ri_n si_n i_n 100
Rq_p sq_p q_p 100
Rq_n sq_n q_n 100

* CML OUTPUT IMPEDANCE
* Differential test current for the ac run only.
Iz_p 0 cml_p dc 0 ac 0.5
Iz_n 0 cml_n dc 0 ac 0.5 180

* BUFFERS
* The Q buffer's flop samples I on its own edge, where I leads by 90 deg. The
* I buffer's flop, whose seq_d is tied low in the core, samples Q here, which
* lags its clock by 90 deg.
xi i_p i_n ii ii_b cml_p cml_n qq seq_lag en ibias_i vref vdd_i 0 outbuf
xq q_p q_n qq qq_b cml_q_p cml_q_n ii seq_lead en ibias_q vref vdd_q 0 outbuf

* LOADS
* Both CML pairs drive the sampler cell, held in track (its heaviest load).
* The I buffer clocks the divider and the Q buffer a disabled one, as in the core.
Vsmp smp_src 0 {vdd}
Rsmp smp_src smp 200
xsi cml_p cml_n smp hold_p hold_n vdd 0 sspd
xsq cml_q_p cml_q_n smp hold_q_p hold_q_n vdd 0 sspd
Cii ii 0 100f
Cii_b ii_b 0 100f
Cqq qq 0 100f
Cqq_b qq_b 0 100f
xdiv ii en div4 div32 vdd 0 divider
xdiv_q qq 0 div4_q div32_q vdd 0 divider

.control
set num_threads=1

* NOMINAL TAP SWING
tran 2p 70n 0 5p
let cml = v(cml_p) - v(cml_n)
meas tran vdd_v avg v(vdd) from=60n to=70n
let lo = 0.1 * vdd_v
let hi = 0.9 * vdd_v
let half = 0.5 * vdd_v
meas tran cml_max max cml from=60n to=70n
meas tran cml_min min cml from=60n to=70n
meas tran t_zero when cml=0 rise=1 td=65n
let t_before = t_zero - 2e-12
let t_after = t_zero + 2e-12
meas tran v_before find cml at=$&t_before
meas tran v_after find cml at=$&t_after
meas tran t_rise_start when v(ii)=$&lo rise=1 td=65n
meas tran t_rise_end when v(ii)=$&hi rise=1 td=$&t_rise_start
meas tran t_fall_start when v(ii)=$&hi fall=1 td=65n
meas tran t_fall_end when v(ii)=$&lo fall=1 td=$&t_fall_start
meas tran t_up when v(ii)=$&half rise=1 td=65n
meas tran t_down when v(ii)=$&half fall=1 td=$&t_up
meas tran t_up_next when v(ii)=$&half rise=2 td=65n
meas tran i_supply avg i(vmeter_i) from=60n to=70n
meas tran i_supply_q avg i(vmeter_q) from=60n to=70n
meas tran seq_high avg v(seq_lead) from=60n to=70n
meas tran seq_low avg v(seq_lag) from=60n to=70n
let cml_amp_v = (cml_max - cml_min) / 2
let slope_v_per_rad = (v_after - v_before) / 4e-12 / (2 * pi * 4e9)
let out_rise_ps = (t_rise_end - t_rise_start) * 1e12
let out_fall_ps = (t_fall_end - t_fall_start) * 1e12
let out_duty = (t_down - t_up) / (t_up_next - t_up)
let seq_q_lead = seq_high
let seq_q_lag = seq_low
let i_vdd_ma = i_supply * 1e3
let power_mw = i_vdd_ma * vdd_v
let buffers_power_mw = (i_supply + i_supply_q) * 1e3 * vdd_v
print cml_amp_v slope_v_per_rad out_rise_ps out_fall_ps out_duty seq_q_lead seq_q_lag i_vdd_ma power_mw buffers_power_mw
set slope_nominal = "$&slope_v_per_rad"

* CML OUTPUT RESISTANCE
* Taken at 100 MHz, below the pole of the sampler's hold capacitors.
ac lin 1 100e6 100e6
let cml_rout_ohm = real(v(cml_p) - v(cml_n))
print cml_rout_ohm

* SMALL TAP SWING
alterparam amp=0.45
reset
tran 2p 70n 0 5p
let cml = v(cml_p) - v(cml_n)
meas tran cml_max_lo max cml from=60n to=70n
meas tran cml_min_lo min cml from=60n to=70n
meas tran t_zero_lo when cml=0 rise=1 td=65n
let t_before_lo = t_zero_lo - 2e-12
let t_after_lo = t_zero_lo + 2e-12
meas tran v_before_lo find cml at=$&t_before_lo
meas tran v_after_lo find cml at=$&t_after_lo
let cml_amp_lo_v = (cml_max_lo - cml_min_lo) / 2
let slope_lo_v_per_rad = (v_after_lo - v_before_lo) / 4e-12 / (2 * pi * 4e9)
print cml_amp_lo_v slope_lo_v_per_rad
set slope_low = "$&slope_lo_v_per_rad"

* LARGE TAP SWING
alterparam amp=0.9
reset
tran 2p 70n 0 5p
let cml = v(cml_p) - v(cml_n)
meas tran cml_max_hi max cml from=60n to=70n
meas tran cml_min_hi min cml from=60n to=70n
meas tran t_zero_hi when cml=0 rise=1 td=65n
let t_before_hi = t_zero_hi - 2e-12
let t_after_hi = t_zero_hi + 2e-12
meas tran v_before_hi find cml at=$&t_before_hi
meas tran v_after_hi find cml at=$&t_after_hi
let cml_amp_hi_v = (cml_max_hi - cml_min_hi) / 2
let slope_hi_v_per_rad = (v_after_hi - v_before_hi) / 4e-12 / (2 * pi * 4e9)
print cml_amp_hi_v slope_hi_v_per_rad

* SLOPE AGAINST TAP SWING
let dev_lo = 100 * abs($slope_low / $slope_nominal - 1)
let dev_hi = 100 * abs(slope_hi_v_per_rad / $slope_nominal - 1)
let slope_spread_pct = (dev_lo gt dev_hi) * dev_lo + (dev_lo le dev_hi) * dev_hi
print slope_spread_pct

* TOGGLE SEARCH
* The tap swing steps down through the list, 3 ns a step (4 ns the first) with
* a one-period ramp at the start. A step passes when all four outputs reach
* 10 % and 90 % of vdd, rise 7 to 9 times in the last 2 ns (8 periods) and are
* above vdd/2 for 45 to 55 % of it. The search stops at the first step that
* fails, and the run fails if that is the first step.
alterparam search=1
reset
tran 2p 31n 0 5p
linearize v(ii) v(ii_b) v(qq) v(qq_b) v(vdd)
compose swing_list values 0.40 0.32 0.25 0.20 0.16 0.13 0.10 0.08 0.06 0.05
let step = time[1] - time[0]
let half_s = 0.5 * mean(v(vdd))
echo "toggle search: grid step $&step s"
let k = 0
let passing = 1
let min_toggle = -1
while k < length(swing_list)
  let i_start = floor((2e-9 + 3e-9*k) / step)
  let i_stop = i_start + floor(2e-9 / step) - 1
  let step_ok = 1
  let swing_now = swing_list[k]
  foreach out ii ii_b qq qq_b
    let w = v($out)[i_start,i_stop]
    let high = w gt half_s
    let n = length(high)
    let rises = mean(high[1,n-1] gt high[0,n-2]) * (n-1)
    let duty = mean(high)
    let full = (vecmax(w) gt 1.8*half_s) * (vecmin(w) lt 0.2*half_s)
    let good = full * (rises ge 7) * (rises le 9) * (duty ge 0.45) * (duty le 0.55)
    let step_ok = step_ok * good
    echo "toggle search: swing $&swing_now V, $out, duty $&duty, rises $&rises, rail to rail $&full"
  end
  if passing * step_ok
    let min_toggle = swing_list[k]
  else
    let passing = 0
  end
  let k = k + 1
end
if min_toggle lt 0
  echo "error: no tap swing in the list toggles the outputs"
  quit 1
end
let min_toggle_swing_v = min_toggle
print min_toggle_swing_v
.endc

.end
