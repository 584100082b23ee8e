outbuf_slope: detector slope of the I buffer at tap swings of 0.45, 0.65 and 0.9 V, in the outbuf_drive circuit
.include ../ip/outbuf.spice
.include ../ip/sspd.spice
.include ../ip/divider.spice
.include ../ip/bias.spice

.param f0=4e9 tap_dc=0.9
.options method=trap

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
xbias en ibias_vco ibias_obi ibias_obq ibias_pump ibias_fll vbp vbb vmid vref vdd 0 bias
rvco ibias_vco vdd 60k
rpump ibias_pump vdd 60k
rfll ibias_fll vdd 60k
cmid vmid 0 12p
cw_ibias_obi ibias_obi 0 30f ; 300 um
cw_ibias_obq ibias_obq 0 30f
cw_vref vref 0 20f

* QVCO TAPS
* Each tap is a sine through 100 ohm, and the Q taps lag the I taps by 90 deg.
* The swing source scales all four taps. It ramps up to 0.45 V over the first
* 2 ns so that the Q taps, which start at a crest, do not step the input
* coupling, and then steps up to 0.65 and 0.9 V. The gain loop starts at its
* top gain, nearest the 0.45 V point, and each later step starts from the
* loop's state at the swing below. The source has no other corner point,
* because every breakpoint of the time step moves this slow loop (see
* doc/notes/outbuf-bench-time.md).
Vswing swing 0 pwl(0 0 2n 0.45 66n 0.45 66.25n 0.65 106n 0.65 106.25n 0.9 156n 0.9)
Bi_p si_p 0 v = {tap_dc} + v(swing)*sin(2*pi*{f0}*time)
Bi_n si_n 0 v = {tap_dc} - v(swing)*sin(2*pi*{f0}*time)
Bq_p sq_p 0 v = {tap_dc} - v(swing)*cos(2*pi*{f0}*time)
Bq_n sq_n 0 v = {tap_dc} + v(swing)*cos(2*pi*{f0}*time)
Ri_p si_p i_p 100
Ri_n si_n i_n 100
Rq_p sq_p q_p 100
Rq_n sq_n q_n 100

* BUFFERS
* The Q buffer's flop samples I on its own edge, where I leads by 90 deg. The
* I buffer's flop, whose seq_d is tied low in the core, samples Q here, which
* lags its clock by 90 deg.
xi i_p i_n ii ii_b cml_p cml_n qq seq_lag en ibias_obi vref vdd 0 outbuf
xq q_p q_n qq qq_b cml_q_p cml_q_n ii seq_lead en ibias_obq vref vdd 0 outbuf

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
tran 2p 156n 0 5p
let cml = v(cml_p) - v(cml_n)

* SLOPE AT EACH TAP SWING
* The slope is read at the first rising zero crossing of the I buffer's CML
* output after the read time, from the values 2 ps either side, and the
* amplitude over the 5 ns before it. 0.45 V is read 63 ns after the ramp, as
* in the earlier separate runs, 0.65 V 39 ns and 0.9 V 49 ns after their steps.
meas tran cml_max_lo max cml from=60n to=65n
meas tran cml_min_lo min cml from=60n to=65n
meas tran t_zero_lo when cml=0 rise=1 td=65n
let t_before_lo = t_zero_lo - 2e-12
let t_after_lo = t_zero_lo + 2e-12
meas tran v_before_lo find cml at=$&t_before_lo
meas tran v_after_lo find cml at=$&t_after_lo

meas tran cml_max max cml from=100n to=105n
meas tran cml_min min cml from=100n to=105n
meas tran t_zero when cml=0 rise=1 td=105n
let t_before = t_zero - 2e-12
let t_after = t_zero + 2e-12
meas tran v_before find cml at=$&t_before
meas tran v_after find cml at=$&t_after

meas tran cml_max_hi max cml from=150n to=155n
meas tran cml_min_hi min cml from=150n to=155n
meas tran t_zero_hi when cml=0 rise=1 td=155n
let t_before_hi = t_zero_hi - 2e-12
let t_after_hi = t_zero_hi + 2e-12
meas tran v_before_hi find cml at=$&t_before_hi
meas tran v_after_hi find cml at=$&t_after_hi

let cml_amp_lo_v = (cml_max_lo - cml_min_lo) / 2
let cml_amp_v = (cml_max - cml_min) / 2
let cml_amp_hi_v = (cml_max_hi - cml_min_hi) / 2
let slope_lo_v_per_rad = (v_after_lo - v_before_lo) / 4e-12 / (2 * pi * 4e9)
let slope_v_per_rad = (v_after - v_before) / 4e-12 / (2 * pi * 4e9)
let slope_hi_v_per_rad = (v_after_hi - v_before_hi) / 4e-12 / (2 * pi * 4e9)
print cml_amp_lo_v cml_amp_v cml_amp_hi_v slope_lo_v_per_rad slope_v_per_rad slope_hi_v_per_rad

* SLOPE AGAINST TAP SWING
let dev_lo = 100 * abs(slope_lo_v_per_rad / slope_v_per_rad - 1)
let dev_hi = 100 * abs(slope_hi_v_per_rad / slope_v_per_rad - 1)
let slope_spread_pct = (dev_lo gt dev_hi) * dev_lo + (dev_lo le dev_hi) * dev_hi
print slope_spread_pct
.endc

.end
