outbuf_drive: I and Q buffers with samplers, dividers and 100 fF loads, biased by the bias block
.include ../ip/outbuf.spice
.include ../ip/sspd.spice
.include ../ip/divider.spice
.include ../ip/bias.spice

.param f0=4e9 tap_dc=0.9
.options method=trap

* SUPPLY AND BIAS
* Each buffer has its own 0 V meter so that only its current is counted, and
* its own meter on the bias input, where the bias block's sink must keep its
* headroom.
Vdd vdd 0 {vdd}
Vmeter_i vdd vdd_i 0
Vmeter_q vdd vdd_q 0
Ven en 0 {vdd}
xbias en ibias_vco ibias_obi ibias_obq ibias_pump ibias_fll vbp vbb vmid vref vdd 0 bias
rvco ibias_vco vdd 60k
rpump ibias_pump vdd 60k
rfll ibias_fll vdd 60k
cmid vmid 0 12p
cw_ibias_obi ibias_obi 0 30f ; 300 um
cw_ibias_obq ibias_obq 0 30f
cw_vref vref 0 20f
Vbias_i ibias_obi ibias_i 0
Vbias_q ibias_obq ibias_q 0

* QVCO TAPS
* Each tap is a sine through 100 ohm, and the Q taps lag the I taps by 90 deg.
* The swing source scales all four taps. It ramps up over the first 2 ns so that
* the Q taps, which start at a crest, do not step the input coupling. It then
* steps down through the toggle search, 3 ns a step (4 ns the first), and
* ends at the nominal 0.65 V for the drive figures.
Vswing swing 0 pwl(0 0 2n 0.40 4n 0.40 4.25n 0.32 7n 0.32 7.25n 0.25 10n 0.25 10.25n 0.20
+ 13n 0.20 13.25n 0.16 16n 0.16 16.25n 0.13 19n 0.13 19.25n 0.10 22n 0.10 22.25n 0.08
+ 25n 0.08 25.25n 0.06 28n 0.06 28.25n 0.05 31n 0.05 31.25n 0.65 43n 0.65)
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

* BIAS OPERATING POINT
op
let ibias_obi_v = v(ibias_obi)
let ibias_obq_v = v(ibias_obq)
let i_bias_i_ua = -i(vbias_i) * 1e6
let i_bias_q_ua = -i(vbias_q) * 1e6
let vref_drop_v = v(vdd) - v(vref)
print ibias_obi_v ibias_obq_v i_bias_i_ua i_bias_q_ua vref_drop_v

* CML OUTPUT RESISTANCE
* Taken at 100 MHz, below the pole of the sampler's hold capacitors.
ac lin 1 100e6 100e6
let cml_rout_ohm = real(v(cml_p) - v(cml_n))
print cml_rout_ohm

tran 2p 43n 0 5p

* NOMINAL TAP SWING
* Read over the last 2 ns (8 periods). The CMOS path's bias nodes that follow
* the swing (the 51 kohm self bias and the preamp inputs) settle in about 5 ns,
* so 10 ns at 0.65 V is enough here. The detector slope, which waits for the
* gain loop, is read by outbuf_slope.
meas tran vdd_v avg v(vdd) from=41n to=43n
let lo = 0.1 * vdd_v
let hi = 0.9 * vdd_v
let half = 0.5 * vdd_v
meas tran t_rise_start when v(ii)=$&lo rise=1 td=41n
meas tran t_rise_end when v(ii)=$&hi rise=1 td=$&t_rise_start
meas tran t_fall_start when v(ii)=$&hi fall=1 td=41n
meas tran t_fall_end when v(ii)=$&lo fall=1 td=$&t_fall_start
meas tran t_up when v(ii)=$&half rise=1 td=41n
meas tran t_down when v(ii)=$&half fall=1 td=$&t_up
meas tran t_up_next when v(ii)=$&half rise=2 td=41n
meas tran i_supply avg i(vmeter_i) from=41n to=43n
meas tran i_supply_q avg i(vmeter_q) from=41n to=43n
meas tran seq_high avg v(seq_lead) from=41n to=43n
meas tran seq_low avg v(seq_lag) from=41n to=43n
let out_rise_ps = (t_rise_end - t_rise_start) * 1e12
let out_fall_ps = (t_fall_end - t_fall_start) * 1e12
let out_duty = (t_down - t_up) / (t_up_next - t_up)
let seq_q_lead = seq_high
let seq_q_lag = seq_low
let i_vdd_ma = i_supply * 1e3
let power_mw = i_vdd_ma * vdd_v
let buffers_power_mw = (i_supply + i_supply_q) * 1e3 * vdd_v
print out_rise_ps out_fall_ps out_duty seq_q_lead seq_q_lag i_vdd_ma power_mw buffers_power_mw

* TOGGLE SEARCH
* A step passes when all four outputs reach 10 % and 90 % of vdd, rise 7 to 9
* times in the last 2 ns of the step (8 periods) and are above vdd/2 for 45 to
* 55 % of it. The search stops at the first step that fails, and the run fails
* if that is the first step.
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
