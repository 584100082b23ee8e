detector and pump charge per radian around the lock phase
.include ../ip/sspump.spice
.include ../ip/sspd.spice
.include ../ip/bias.spice
.include ../ip/loopfilter.spice

* CML common mode
* The stage's 300 ohm loads carry about 0.67 mA a side, so its outputs sit
* 0.2 V under vdd. The pump's gain depends on that level, because the held
* nodes drive its input pair directly.
.param vcm={vdd-0.2}
.param deg={250p/360}
* The middle phase lies between the lock phases at ss (-23 deg) and ff (-10 deg),
* from this bench.
.param aperture=-20

Vdd vdd 0 {vdd}
Vaperture aperture 0 {aperture} ; read by the control block
Vpul pulse_src 0 pulse(0 {vdd} 2.985n 30p 30p 0.97n 8n) ; 1.000 ns at half swing, every 8 ns

* SAMPLER AND PUMP
* The CML stage is a 0.3 V differential sine through 300 ohm a side, its output
* impedance at 4 GHz. Rising zero crossings of (in_p - in_n) fall at 2.000 ns
* in every period. A positive phase moves the sampling edge later, which reads
* as an early oscillator.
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
Vc vctrl 0 0.85
xs in_p in_n smp hold_p hold_n vdd 0 sspd
xsq qin_p qin_n smp qhold_p qhold_n vdd 0 sspd ; Q-side dummy sampler on the same smp
cw_hp hold_p 0 5f ; wire 50 um
cw_hn hold_n 0 5f
xdut hold_p hold_n pulse vdd ibias vctrl vdd 0 sspump
.ends chain

* LOOP FILTER
* Its resistor at the corner sets the design value of the charge, because the
* crossover goes as K R Kvco and the pump's gm follows 1/R by design. The 1 Gohm
* only gives vctrl a DC level.
Ilf 0 lf_vctrl dc 0 ac 1
Rlf lf_vctrl lf_vmid 1g
Vlf_vmid lf_vmid 0 0.85
xlf lf_vctrl lf_vmid 0 vdd 0 loopfilter

* PHASES
xp1 vdd pulse_src chain phase=-40
xp2 vdd pulse_src chain phase=-20
xp3 vdd pulse_src chain phase=0
xp4 vdd pulse_src chain phase=20
xp5 vdd pulse_src chain phase=40

.options method=trap
.tran 2p 18.5n 0 4p

.control
set num_threads=1
run

* CHARGE INTO VCTRL OVER THE SECOND PERIOD
meas tran qin_1 integ i(v.xp1.vc) from=10.5n to=18.5n
meas tran qin_2 integ i(v.xp2.vc) from=10.5n to=18.5n
meas tran qin_3 integ i(v.xp3.vc) from=10.5n to=18.5n
meas tran qin_4 integ i(v.xp4.vc) from=10.5n to=18.5n
meas tran qin_5 integ i(v.xp5.vc) from=10.5n to=18.5n

* FIGURES
* Charge out of vctrl, so that the loop's own polarity reads positive.
let q_ph_m40_fc = -qin_1*1e15
let q_ph_m20_fc = -qin_2*1e15
let q_ph_0_fc = -qin_3*1e15
let q_ph_p20_fc = -qin_4*1e15
let q_ph_p40_fc = -qin_5*1e15
print q_ph_m40_fc q_ph_m20_fc q_ph_0_fc q_ph_p20_fc q_ph_p40_fc

* LOCK PHASE
* The loop locks where the charge crosses zero rising with phase. Of the
* crossings in the sweep the one nearest the middle is taken. The charge per
* radian is the slope there of the parabola through the three phases nearest
* the crossing, because the pump compresses the outer phases unequally.
let q = vector(5)
let q[0] = q_ph_m40_fc
let q[1] = q_ph_m20_fc
let q[2] = q_ph_0_fc
let q[3] = q_ph_p20_fc
let q[4] = q_ph_p40_fc
let k = 0
let found = -1
let best = 99
while k lt 4
  let kn = k + 1
  let rising = (q[$&k] le 0) & (q[$&kn] gt 0)
  let distance = abs(k - 1.5)
  if rising & (distance lt best)
    let found = k
    let best = distance
  end
  let k = k + 1
end
if found lt 0
  echo "detector_gain: no rising zero crossing of the charge over -40 to +40 deg"
  quit 1
end
let kn = found + 1
let x_cross = found + q[$&found]/(q[$&found] - q[$&kn])
let centre = found + (x_cross - found gt 0.5)
let centre = centre + (centre lt 1) - (centre gt 3)
let cm = centre - 1
let cp = centre + 1
let step = 20*pi/180
let charge_per_rad_fc = ((q[$&cp] - q[$&cm])/2 + (q[$&cp] - 2*q[$&centre] + q[$&cm])*(x_cross - centre))/step
let lock_phase_deg = v(aperture)[0] + 20*(x_cross - 2)

* DESIGN VALUE
* Q_design = 5 MHz / (R * 50 MHz/V * 125 MHz), 61.5 fC/rad at 13 kohm. C2 is
* read at 300 MHz and taken out at 3 MHz, where the rest is R in series with C1.
ac dec 1 3meg 300meg
let y = 1/v(lf_vctrl)
let c2_f = imag(y[2])/(2*pi*real(frequency[2]))
let z1 = 1/(y[0] - j(2*pi*real(frequency[0])*c2_f))
let r_filter_kohm = real(z1)*1e-3
setplot tran1
let r_filter_kohm = ac1.r_filter_kohm
let q_design_fc = 5e6/(r_filter_kohm*1e3*50e6*125e6)*1e15
let charge_error_pct = 100*(charge_per_rad_fc/q_design_fc - 1)
print charge_per_rad_fc lock_phase_deg r_filter_kohm q_design_fc charge_error_pct
.endc
.end
