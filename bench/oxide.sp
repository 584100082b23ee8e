oxide: peak gate-oxide voltage of every MOS device in the QVCO core and both banks
.include ../ip/qvco_core.spice
.include ../ip/bank.spice
.include ../ip/qvco.spice
.include ../ip/bias.spice

.param code=0 vc=1.3
.options method=trap klu

* SUPPLY
* vss is a named net so that the gate to body and gate to source readings can probe it.
Vdd vdd 0 {vdd}
Vss vss 0 0

* BIAS
* The bias block sets the core current at the corner, as in the top level. Its other currents
* return to vdd. vbp is buffered, because its 50 kohm source takes microseconds to recover from
* the common-mode step that the PMOS gates pass to it at start, and it carries no DC once settled.
xbias vdd ibias ibias_obi ibias_obq ibias_pump ibias_fll vbp_bias vbb vmid vref vdd vss bias
Evbp vbp vss vbp_bias vss 1
Vobi vdd ibias_obi 0
Vobq vdd ibias_obq 0
Vpump vdd ibias_pump 0
Vfll vdd ibias_fll 0
cw_ibias ibias vss 30f ; 300 um bias runs
cw_vbp vbp_bias vss 10f
cw_vbb vbb vss 10f
cw_vmid vmid vss 10f
cw_vref vref vss 20f

* ENABLE AND CONTROL
Ven en_src 0 {vdd}
Ren en_src en 1k
Vctrl vctrl_src 0 {vc}
Rctrl vctrl_src vctrl 1k

* BANK CODE
Vb0 b0_src 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vb1 b1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb2 b2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb3 b3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vb4 b4_src 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vb5 b5_src 0 {vdd*floor(code/32)}
Rb0 b0_src b0 1k
Rb1 b1_src b1 1k
Rb2 b2_src b2 1k
Rb3 b3_src b3 1k
Rb4 b4_src b4 1k
Rb5 b5_src b5 1k

* QVCO AND ITS LOADS
xvco ti_p ti_n tq_p tq_n vctrl vbp vbb ibias en b0 b1 b2 b3 b4 b5 vdd vss qvco
cw_ti_p ti_p vss 10f ; wire 100 um to the buffer
cw_ti_n ti_n vss 10f
cw_tq_p tq_p vss 10f
cw_tq_n tq_n vss 10f

* START KICK
* 40 fC, Q a quarter period after I, puts the tanks near their final swing at once.
Iki ti_n ti_p pulse(0 1m 20p 40p 40p 0 1)
Ikq tq_n tq_p pulse(0 1m 82.5p 40p 40p 0 1)

.control
set num_threads=1

* DEVICE PAIRS
* Each pair is a gate net against one drain, source or body net of the same device, at equal
* positions in the lists gate and other, and group numbers the device group of the pair.
* Devices that share all their nets are listed once.
set gate = ( )
set other = ( )
set group = ( )

* 1 varactors, gate against the channel (vctrl) and the body (vvb)
foreach unit vg1_ip vg2_ip vg3_ip vg1_in vg2_in vg3_in vg1_qp vg2_qp vg3_qp vg1_qn vg2_qn vg3_qn
  set gate = ( $gate xvco.xcore.$unit xvco.xcore.$unit )
  set other = ( $other vctrl xvco.xcore.vvb )
  set group = ( $group 1 1 )
end

* 2 cross-coupled nmos, drains on the taps, gates on the far tank node
set gate = ( $gate xvco.i_n xvco.i_n xvco.i_n xvco.i_p xvco.i_p xvco.i_p )
set other = ( $other ti_p vss xvco.xcore.bd_ip ti_n vss xvco.xcore.bd_in )
set gate = ( $gate xvco.q_n xvco.q_n xvco.q_n xvco.q_p xvco.q_p xvco.q_p )
set other = ( $other tq_p vss xvco.xcore.bd_qp tq_n vss xvco.xcore.bd_qn )
set group = ( $group 2 2 2 2 2 2 2 2 2 2 2 2 )

* 3 class-c pmos, drains on the taps
set gate = ( $gate xvco.xcore.pg_ip xvco.xcore.pg_ip xvco.xcore.pg_ip xvco.xcore.pg_in xvco.xcore.pg_in xvco.xcore.pg_in )
set other = ( $other ti_p xvco.xcore.cs_i xvco.xcore.pb_ip ti_n xvco.xcore.cs_i xvco.xcore.pb_in )
set gate = ( $gate xvco.xcore.pg_qp xvco.xcore.pg_qp xvco.xcore.pg_qp xvco.xcore.pg_qn xvco.xcore.pg_qn xvco.xcore.pg_qn )
set other = ( $other tq_p xvco.xcore.cs_q xvco.xcore.pb_qp tq_n xvco.xcore.cs_q xvco.xcore.pb_qn )
set group = ( $group 3 3 3 3 3 3 3 3 3 3 3 3 )

* 4 tail mirrors and tail switches
foreach core i q
  set gate = ( $gate ibias ibias xvco.xcore.enb xvco.xcore.enb xvco.xcore.enb )
  set other = ( $other xvco.xcore.ct_$core vdd xvco.xcore.cs_$core xvco.xcore.ct_$core vdd )
  set group = ( $group 4 4 4 4 4 )
end

* 5 mirror diode, enable inverter and bias switches
set gate = ( $gate ibias en en en xvco.xcore.enb xvco.xcore.enb en en xvco.xcore.enb xvco.xcore.enb )
set other = ( $other vdd xvco.xcore.enb vdd vss xvco.xcore.dtop vdd vbp xvco.xcore.pgb xvco.xcore.pgb vss )
set group = ( $group 5 5 5 5 5 5 5 5 5 5 )

* 6 bank switches and plate pull-downs, gate against both plates and the body
* 7 plate bias inverters, gate against the output and both rails, and the hold diode
foreach bit 0 1 2 3 4 5
  set gate = ( $gate b$bit b$bit b$bit b$bit b$bit )
  set other = ( $other xvco.xbank_i.plate_p$bit xvco.xbank_i.plate_n$bit vss xvco.xbank_i.bias$bit xvco.xbank_i.hold )
  set gate = ( $gate b$bit b$bit b$bit b$bit b$bit )
  set other = ( $other xvco.xbank_q.plate_p$bit xvco.xbank_q.plate_n$bit vss xvco.xbank_q.bias$bit xvco.xbank_q.hold )
  set group = ( $group 6 6 6 7 7 6 6 6 7 7 )
end
set gate = ( $gate xvco.xbank_i.hold xvco.xbank_q.hold )
set other = ( $other vdd vdd )
set group = ( $group 7 7 )

* CODES
* Code 0 holds every bank bit off at the largest tank swing, so each off switch sees its plate
* at its highest against a gate at vss. Code 63 holds every switch on, its gate at vdd against
* plates near vss. vctrl sits at 1.30 V, where the tank swings most. At 0.40 V the varactors'
* gate to channel peak would be their gate to body peak less 0.40 V, so that run is left out.

* RUN LENGTH
* The gates behind bias resistors drift for a few hundred ns after the tank's common mode drops
* at start, so code 0 runs 250 ns. Code 63 stops at 150 ns, because its peak is on the bank
* switches, whose plates settle within tens of ns. Each run reads its last 5 ns (about twenty
* cycles), because the 10 ps points catch a single cycle's peak only to within about 1%.
set codes = ( 0 63 )
set stops = ( 250 150 )
let peak = vector(7)*0 - 1
let peak_code = vector(7)*0 - 1
let run = 1
while run le 2
  set code_value = $codes[$&run]
  let stop = $stops[$&run]*1n
  alterparam code = $code_value
  reset
  tran 10p $&stop

  * A run whose tank does not swing through zero at least ten times in the window is void.
  let vt = v(xvco.i_p) - v(xvco.i_n)
  let read_from = stop - 5n
  let t_read = -1
  meas tran t_read when vt=0 rise=10 from=$&read_from
  if t_read lt 0
    echo "Error: the tank does not oscillate at code $code_value"
    quit 1
  end
  let window = time ge stop - 5n
  let earlier = (time ge stop - 25n)*(time le stop - 20n)

  * EVERY PAIR
  * d starts at -1, so that a net missing from the run leaves a negative reading.
  let reading = vector(7)*0 - 1
  let now = vector($#gate)*0
  let change = vector($#gate)*0
  let index = 1
  while index le $#gate
    let d = time*0 - 1
    let d = abs(v($gate[$&index]) - v($other[$&index]))
    if d[0] lt 0
      echo "Error: no reading of $gate[$&index] against $other[$&index]"
      quit 1
    end
    let now[index - 1] = vecmax(d*window)
    let change[index - 1] = abs(now[index - 1] - vecmax(d*earlier))
    let slot = $group[$&index] - 1
    if now[index - 1] gt reading[slot]
      let reading[slot] = now[index - 1]
    end
    let index = index + 1
  end

  * SETTLING
  * A pair that could still reach the run's peak, one within ten times its change from the 5 ns
  * that ended 20 ns earlier, must have changed by less than 5 mV.
  let run_peak = vecmax(now)
  let index = 1
  while index le $#gate
    let value = now[index - 1]
    let moved = change[index - 1]
    if value + 10*moved ge run_peak and moved gt 5m
      echo "Error: $gate[$&index] against $other[$&index] at code $code_value moved $&moved V in 20 ns"
      quit 1
    end
    let index = index + 1
  end

  let slot = 0
  while slot lt 7
    let value = reading[slot]
    let number = slot + 1
    echo "code $code_value, group $&number: $&value V"
    let slot = slot + 1
  end
  let slot = 0
  while slot lt 7
    if reading[slot] gt const.peak[slot]
      let const.peak[slot] = reading[slot]
      let const.peak_code[slot] = $code_value
    end
    let slot = slot + 1
  end
  let run = run + 1
end

* RESULTS
setplot const
let top = 0
let index = 1
while index lt 7
  if peak[index] gt peak[top]
    let top = index
  end
  let index = index + 1
end
if vecmin(peak) lt 0
  echo "Error: a device group has no reading"
  quit 1
end
let oxide_varactor_v = peak[0]
let oxide_nmos_v = peak[1]
let oxide_pmos_v = peak[2]
let oxide_tail_v = peak[3]
let oxide_switch_v = peak[4]
let oxide_bank_switch_v = peak[5]
let oxide_bank_inverter_v = peak[6]
let oxide_peak_v = peak[top]
let oxide_peak_group = top + 1
let oxide_peak_code = peak_code[top]
print oxide_varactor_v oxide_nmos_v oxide_pmos_v oxide_tail_v oxide_switch_v
print oxide_bank_switch_v oxide_bank_inverter_v
print oxide_peak_group oxide_peak_code
print oxide_peak_v
.endc
.end
