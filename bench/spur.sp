reference spur of the sampler, pump and filter at the lock phase, with the QVCO's gain, over the settling range
.include ../ip/qvco_core.spice
.include ../ip/bank.spice
.include ../ip/qvco.spice
.include ../ip/sspd.spice
.include ../ip/sspump.spice
.include ../ip/loopfilter.spice
.include ../ip/bias.spice

.param vcm={vdd-0.2}
.param deg={250p/360}
* Near the tt lock phase, from detector_gain.
.param aperture=-20
.param phase_a=-20 phase_b=0 phase_c=20
* The control block steps the lock voltage over the settling range.
.param vlock=0.85

Vdd vdd 0 {vdd}
Vaperture aperture 0 {aperture} ; read by the control block
Vpul pulse_src 0 pulse(0 {vdd} 2.985n 30p 30p 0.97n 8n) ; 1.000 ns at half swing, every 8 ns

* BIAS
xbias vdd ib_vco vdd vdd vdd ib_fll vbp vbb vmid vref vdd 0 bias
cw_ib_vco ib_vco 0 30f ; wire 300 um from bias

* TAP LOAD
* 30 fF into 50 fF (CML gate) and 25 fF of the first inverter on every tap.
.subckt tapload tap
xc1 tap g sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87
xc2 g 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc3 tap 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xr g 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=17.5
cw tap 0 10f ; wire 100 um to the buffer
.ends tapload

* QVCO GAIN
* Two copies at code 32 sit 0.1 V apart about the lock voltage. The cores are held on from
* the operating point and kicked, Q a quarter period behind I, so they
* oscillate within a few cycles.
Vb_src b_src 0 {vdd}
Vnb_src nb_src 0 0
Rb b_src b_hi 1k
Rnb nb_src b_lo 1k
Ven en_src 0 {vdd}
Ren en_src vco_en 1k
Vc_low vc_low 0 {vlock-0.05}
Vc_high vc_high 0 {vlock+0.05}
xvco_low tl_ip tl_in tl_qp tl_qn vc_low vbp vbb ib_vco vco_en b_lo b_lo b_lo b_lo b_lo b_hi vdd 0 qvco
xvco_high th_ip th_in th_qp th_qn vc_high vbp vbb ib_vco vco_en b_lo b_lo b_lo b_lo b_lo b_hi vdd 0 qvco
Ikl_i tl_in tl_ip pulse(0 2m 20p 10p 10p 20p 1)
Ikl_q tl_qn tl_qp pulse(0 2m 82.5p 10p 10p 20p 1)
Ikh_i th_in th_ip pulse(0 2m 20p 10p 10p 20p 1)
Ikh_q th_qn th_qp pulse(0 2m 82.5p 10p 10p 20p 1)

xll1 tl_ip tapload
xll2 tl_in tapload
xll3 tl_qp tapload
xll4 tl_qn tapload
xlh1 th_ip tapload
xlh2 th_in tapload
xlh3 th_qp tapload
xlh4 th_qn tapload

* SAMPLER AND PUMP
* As in detector_gain, a 0.3 V differential sine through 300 ohm a side stands
* in for the CML stage. vctrl is held at the lock voltage, so the pump's
* current repeats exactly from one period to the next.
.subckt chain vdd pulse_src phase=0
* Each pump takes the pump output of a bias block of its own at the corner, as in the IP.
xbias vdd vdd vdd vdd ibias vdd vbp vbb vmid vref vdd 0 bias
Vsp sp 0 sin({vcm} 0.15 4g 0 0 0)
Vsn sn 0 sin({vcm} -0.15 4g 0 0 0)
Rsp sp in_p 300
Rsn sn in_n 300
Vqp qp 0 sin({vcm} 0.15 4g 0 0 -90)
Vqn qn 0 sin({vcm} -0.15 4g 0 0 -90)
Rqp qp qin_p 300
Rqn qn qin_n 300
cw_ip in_p 0 5f ; wire 50 um from the buffer
cw_in in_n 0 5f
cw_qp qin_p 0 5f
cw_qn qin_n 0 5f
Vsmp smp_src 0 pulse(0 {vdd} {1.3n-17.5p+(phase+aperture)*deg} 35p 35p 0.665n 8n)
Rsmp smp_src smp 100
cw_smp smp 0 10f ; wire 100 um from refpath
Rpul pulse_src pulse 200
cw_pul pulse 0 10f ; wire 100 um from refpath
cw_ib ibias 0 30f ; wire 300 um from bias
Vhold vhold 0 {vlock}
Rhold vctrl vhold 1
xs in_p in_n smp hold_p hold_n vdd 0 sspd
xsq qin_p qin_n smp qhold_p qhold_n vdd 0 sspd ; Q-side dummy sampler on the same smp
cw_hp hold_p 0 5f ; wire 50 um
cw_hn hold_n 0 5f
xdut hold_p hold_n pulse vdd ibias vctrl vdd 0 sspump
.ends chain

* FILTER
* The loop filter with the rest of the vctrl load and an idle pump. Its
* impedance at 125 MHz turns the pump's current into the ripple, which is
* exact while the pump's output current does not depend on the ripple. The
* 1 Gohm only sets the DC level.
Izf 0 zf dc 0 ac 1
Rzf zf zf_dc 1g
Vzf zf_dc 0 {vlock}
Vzf_hold zf_hold 0 {vcm}
xlf_z zf zf_dc 0 vdd 0 loopfilter
xvar_z zf 0 sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7 ; 0.15 pF, the varactors of both cores and the helper's switches
cw_zf zf 0 20f ; wire 200 um, filter to the core
xpump_z zf_hold zf_hold 0 vdd ib_fll zf vdd 0 sspump

xa vdd pulse_src chain phase={phase_a}
xb vdd pulse_src chain phase={phase_b}
xc vdd pulse_src chain phase={phase_c}

.options method=trap

.control
set num_threads=1

* SETTLING RANGE
* The window's two edges on the corner's vmid, each widened by the model's
* 20 mV, and vmid itself.
op
let vmid_v = v(vmid)
let vlock_low = 0.51 - 0.02
let vlock_high = vmid_v + 0.18*(v(vdd) - vmid_v) + 0.02
set vlock_low = $&vlock_low
set vlock_mid = $&vmid_v
set vlock_high = $&vlock_high

* Each run writes its figures into const. The entries start far out of range,
* so that a run that fails to write leaves a mark that the end reads.
setplot const
let vlock_v = vector(3)
let kvco_all = vector(3)*0 + 1e9
let phase_all = vector(3)*0 + 1e9
let i125_all = vector(3)*0 + 1e9
let z125_all = vector(3)*0 + 1e9
let v125_all = vector(3)*0 + 1e9
let spur_all = vector(3)*0 + 1e9
let run = 0

foreach vlock $vlock_low $vlock_mid $vlock_high
  unset kvco i125 x_lock
  let const.vlock_v[const.run] = $vlock
  alterparam vlock = $vlock
  reset

  * KVCO AND LOCK PHASE
  * The same run gives both QVCO periods and the charge of each held chain.
  tran 5p 18.5025n
  let vl = v(tl_ip) - v(tl_in)
  let vh = v(th_ip) - v(th_in)
  meas tran per_low trig vl val=0 rise=20 targ vl val=0 rise=60
  meas tran per_high trig vh val=0 rise=20 targ vh val=0 rise=60
  let f_low = 40/per_low
  let f_high = 40/per_high
  let f_mid_ghz = (f_low + f_high)/2e9
  * The tank capacitance at 4.000 GHz is fixed, so Kvco there follows the
  * varactor slope alone and scales as the cube of frequency from this code.
  let kvco_code_mhz_v = (f_high - f_low)/0.1/1e6
  let kvco_mhz_v = kvco_code_mhz_v*(4/f_mid_ghz)^3
  set kvco = $&kvco_mhz_v
  meas tran qin_a integ i(v.xa.vhold) from=10.5n to=18.5n
  meas tran qin_b integ i(v.xb.vhold) from=10.5n to=18.5n
  meas tran qin_c integ i(v.xc.vhold) from=10.5n to=18.5n
  let q_a_fc = -qin_a*1e15
  let q_b_fc = -qin_b*1e15
  let q_c_fc = -qin_c*1e15
  echo "spur: vctrl held at $vlock V"
  print f_mid_ghz kvco_code_mhz_v q_a_fc q_b_fc q_c_fc

  * Zero of the parabola through the three phases, on the rising side.
  let a2 = (q_a_fc - 2*q_b_fc + q_c_fc)/2
  let a1 = (q_c_fc - q_a_fc)/2
  let a0 = q_b_fc
  if (q_a_fc gt 0) | (q_c_fc le 0)
    echo "spur: at vctrl $vlock V the charge does not cross zero between the outer phases"
    quit 1
  end
  let x_lock = -2*a0/(a1 + sqrt(a1^2 - 4*a2*a0))
  set x_lock = $&x_lock
  let const.kvco_all[const.run] = kvco_mhz_v
  let const.phase_all[const.run] = v(aperture)[0] + 20*x_lock

  * 125 MHZ CURRENT AT THE LOCK PHASE
  * One DFT bin of each chain's current over the second period, whose end
  * repeats its start, then the same parabola to the lock phase for both parts.
  linearize i(v.xa.vhold) i(v.xb.vhold) i(v.xc.vhold)
  let first = floor(10.5n/5p + 0.5)
  let last = first + floor(8n/5p + 0.5) - 1
  let tw = time[$&first,$&last]
  let cw = cos(2*pi*125e6*tw)
  let sw = sin(2*pi*125e6*tw)
  let ca = 2*mean(i(v.xa.vhold)[$&first,$&last]*cw)
  let sa = 2*mean(i(v.xa.vhold)[$&first,$&last]*sw)
  let cb = 2*mean(i(v.xb.vhold)[$&first,$&last]*cw)
  let sb = 2*mean(i(v.xb.vhold)[$&first,$&last]*sw)
  let cc = 2*mean(i(v.xc.vhold)[$&first,$&last]*cw)
  let sc = 2*mean(i(v.xc.vhold)[$&first,$&last]*sw)
  let x = $x_lock
  let c125 = cb + (cc - ca)/2*x + (ca - 2*cb + cc)/2*x^2
  let s125 = sb + (sc - sa)/2*x + (sa - 2*sb + sc)/2*x^2
  let i125_ua = sqrt(c125^2 + s125^2)*1e6
  set i125 = $&i125_ua

  * RIPPLE AND SPUR
  * vctrl's impedance at 125 MHz turns that current into the ripple.
  ac dec 1 125meg 1.25g
  let z125_kohm = mag(v(zf))[0]*1e-3
  let v125_mv = $i125*z125_kohm
  let const.i125_all[const.run] = $i125
  let const.z125_all[const.run] = z125_kohm
  let const.v125_all[const.run] = v125_mv
  let const.spur_all[const.run] = 20*log10($kvco*1e6*v125_mv*1e-3/(2*125e6))

  destroy all
  let const.run = const.run + 1
end

* WORST LOCK VOLTAGE
setplot const
if (run ne 3) | (vecmax(spur_all) gt 1e8) | (vecmax(phase_all) gt 1e8) | (vecmax(kvco_all) gt 1e8)
  echo "spur: a lock voltage gave no figure"
  quit 1
end
let vlock_low_v = vlock_v[0]
let vlock_mid_v = vlock_v[1]
let vlock_high_v = vlock_v[2]
let kvco_low_mhz_v = kvco_all[0]
let kvco_mid_mhz_v = kvco_all[1]
let kvco_high_mhz_v = kvco_all[2]
let lock_phase_low_deg = phase_all[0]
let lock_phase_mid_deg = phase_all[1]
let lock_phase_high_deg = phase_all[2]
let i125_low_ua = i125_all[0]
let i125_mid_ua = i125_all[1]
let i125_high_ua = i125_all[2]
let z125_low_kohm = z125_all[0]
let z125_mid_kohm = z125_all[1]
let z125_high_kohm = z125_all[2]
let v125_low_mv = v125_all[0]
let v125_mid_mv = v125_all[1]
let v125_high_mv = v125_all[2]
let ref_spur_low_dbc = spur_all[0]
let ref_spur_mid_dbc = spur_all[1]
let ref_spur_high_dbc = spur_all[2]
print vlock_low_v vlock_mid_v vlock_high_v
print kvco_low_mhz_v kvco_mid_mhz_v kvco_high_mhz_v
print lock_phase_low_deg lock_phase_mid_deg lock_phase_high_deg
print i125_low_ua i125_mid_ua i125_high_ua
print z125_low_kohm z125_mid_kohm z125_high_kohm
print v125_low_mv v125_mid_mv v125_high_mv
print ref_spur_low_dbc ref_spur_mid_dbc ref_spur_high_dbc

let ref_spur_dbc = vecmax(spur_all)
let vlock_worst_v = vlock_v[2]
if spur_all[1] eq ref_spur_dbc
  let vlock_worst_v = vlock_v[1]
end
if spur_all[0] eq ref_spur_dbc
  let vlock_worst_v = vlock_v[0]
end
let lock_phase_spread_deg = vecmax(phase_all) - vecmin(phase_all)
print ref_spur_dbc vlock_worst_v lock_phase_spread_deg
.endc
.end
