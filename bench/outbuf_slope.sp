outbuf_slope: detector slope of the I buffer at tap swings of 0.45, 0.65 and 0.9 V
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
robq ibias_obq vdd 60k
cmid vmid 0 12p
cw_ibias_obi ibias_obi 0 30f ; 300 um
cw_vref vref 0 20f

* QVCO TAPS
* The swing source scales both I taps. It ramps up to 0.45 V over the first
* 2 ns so that the input coupling sees no step, and then steps up to 0.65 and
* 0.9 V. The gain loop starts at its top gain, nearest the 0.45 V point, and
* each later step starts from the loop's state at the swing below. The source
* has no other corner point, because every breakpoint of the time step moves
* this slow loop (see doc/notes/outbuf-bench-time.md).
Vswing swing 0 pwl(0 0 2n 0.45 72n 0.45 72.25n 0.65 137n 0.65 137.25n 0.9 197n 0.9)
Bi_p si_p 0 v = {tap_dc} + v(swing)*sin(2*pi*{f0}*time)
Bi_n si_n 0 v = {tap_dc} - v(swing)*sin(2*pi*{f0}*time)
Ri_p si_p i_p 100
Ri_n si_n i_n 100

* BUFFER
* The Q buffer is left out. It changed the I buffer's slope by less than
* 0.01 % and cost two thirds of the run (doc/notes/outbuf-slope-ff.md). seq_d
* is tied low, as in the core.
xi i_p i_n ii ii_b cml_p cml_n 0 seq_lag en ibias_obi vref vdd 0 outbuf

* LOADS
Vsmp smp_src 0 {vdd}
Rsmp smp_src smp 200
xsi cml_p cml_n smp hold_p hold_n vdd 0 sspd
Cii ii 0 100f
Cii_b ii_b 0 100f
xdiv ii en div4 div32 vdd 0 divider

.control
set num_threads=1
tran 2p 197n 0 5p
let cml = v(cml_p) - v(cml_n)
let per_rad = 1 / 4e-12 / (2 * pi * 4e9)

* SLOPE AT EACH TAP SWING
* Each swing is read twice, 15 ns and 1 ns before its step ends, at the first
* rising zero crossing of the CML output, from the values 2 ps either side.
* The amplitude is taken over the 5 ns before the later read.
meas tran t_zero_lo_early when cml=0 rise=1 td=56n
let t_before_lo_early = t_zero_lo_early - 2e-12
let t_after_lo_early = t_zero_lo_early + 2e-12
meas tran v_before_lo_early find cml at=$&t_before_lo_early
meas tran v_after_lo_early find cml at=$&t_after_lo_early
let slope_lo_early_v_per_rad = (v_after_lo_early - v_before_lo_early) * per_rad

meas tran t_zero_lo when cml=0 rise=1 td=71n
let t_before_lo = t_zero_lo - 2e-12
let t_after_lo = t_zero_lo + 2e-12
meas tran v_before_lo find cml at=$&t_before_lo
meas tran v_after_lo find cml at=$&t_after_lo
let slope_lo_v_per_rad = (v_after_lo - v_before_lo) * per_rad
meas tran cml_max_lo max cml from=66n to=71n
meas tran cml_min_lo min cml from=66n to=71n
let cml_amp_lo_v = (cml_max_lo - cml_min_lo) / 2

meas tran t_zero_mid_early when cml=0 rise=1 td=121n
let t_before_mid_early = t_zero_mid_early - 2e-12
let t_after_mid_early = t_zero_mid_early + 2e-12
meas tran v_before_mid_early find cml at=$&t_before_mid_early
meas tran v_after_mid_early find cml at=$&t_after_mid_early
let slope_mid_early_v_per_rad = (v_after_mid_early - v_before_mid_early) * per_rad

meas tran t_zero_mid when cml=0 rise=1 td=136n
let t_before_mid = t_zero_mid - 2e-12
let t_after_mid = t_zero_mid + 2e-12
meas tran v_before_mid find cml at=$&t_before_mid
meas tran v_after_mid find cml at=$&t_after_mid
let slope_mid_v_per_rad = (v_after_mid - v_before_mid) * per_rad
meas tran cml_max_mid max cml from=131n to=136n
meas tran cml_min_mid min cml from=131n to=136n
let cml_amp_mid_v = (cml_max_mid - cml_min_mid) / 2

meas tran t_zero_hi_early when cml=0 rise=1 td=181n
let t_before_hi_early = t_zero_hi_early - 2e-12
let t_after_hi_early = t_zero_hi_early + 2e-12
meas tran v_before_hi_early find cml at=$&t_before_hi_early
meas tran v_after_hi_early find cml at=$&t_after_hi_early
let slope_hi_early_v_per_rad = (v_after_hi_early - v_before_hi_early) * per_rad

meas tran t_zero_hi when cml=0 rise=1 td=196n
let t_before_hi = t_zero_hi - 2e-12
let t_after_hi = t_zero_hi + 2e-12
meas tran v_before_hi find cml at=$&t_before_hi
meas tran v_after_hi find cml at=$&t_after_hi
let slope_hi_v_per_rad = (v_after_hi - v_before_hi) * per_rad
meas tran cml_max_hi max cml from=191n to=196n
meas tran cml_min_hi min cml from=191n to=196n
let cml_amp_hi_v = (cml_max_hi - cml_min_hi) / 2
print cml_amp_lo_v cml_amp_mid_v cml_amp_hi_v
print slope_lo_v_per_rad slope_mid_v_per_rad slope_hi_v_per_rad

* SETTLING
* change of each slope over the last 15 ns of its step
let settle_lo_pct = 100 * abs(slope_lo_v_per_rad / slope_lo_early_v_per_rad - 1)
let settle_mid_pct = 100 * abs(slope_mid_v_per_rad / slope_mid_early_v_per_rad - 1)
let settle_hi_pct = 100 * abs(slope_hi_v_per_rad / slope_hi_early_v_per_rad - 1)
print settle_lo_pct settle_mid_pct settle_hi_pct

* SLOPE AGAINST TAP SWING
let dev_lo = 100 * abs(slope_lo_v_per_rad / slope_mid_v_per_rad - 1)
let dev_hi = 100 * abs(slope_hi_v_per_rad / slope_mid_v_per_rad - 1)
let slope_spread_pct = (dev_lo gt dev_hi) * dev_lo + (dev_lo le dev_hi) * dev_hi
print slope_spread_pct
.endc

.end
