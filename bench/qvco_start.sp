qvco start-up, body forward bias and small-signal loop gain at the lowest band in use
.include ../ip/qvco_core.spice
.include ../ip/bank.spice
.include ../ip/qvco.spice
.include ../ip/outbuf.spice
.include ../ip/sspd.spice
.include ../ip/bias.spice

.param code=0 vc=0.4 en_low=0 kick=20u kick_t=2n
.options method=trap

* SUPPLY
Vdd vdd 0 {vdd}
Vcore vdd vdd_vco 0
Vctrl vctrl_src 0 {vc}
Rctrl vctrl_src vctrl 1k

* BIAS
* The bias block is on from the operating point, as in the top level, where it is enabled before
* the QVCO. vbb is its own tap, so the body forward bias includes the current that the bodies
* push into it, which Vbb reads. The pump and helper currents return to vdd.
Vbias_en bias_en_src 0 {vdd}
Rbias_en bias_en_src bias_en 1k
xbias bias_en ibias ibias_oi ibias_oq ibias_pump ibias_fll vbp vbb vmid vref vdd 0 bias
Vpump vdd ibias_pump 0
Vfll vdd ibias_fll 0
cw_ibias ibias 0 30f ; 300 um bias runs
cw_ibias_oi ibias_oi 0 30f
cw_ibias_oq ibias_oq 0 30f
cw_vbp vbp 0 10f
cw_vbb vbb 0 10f
Vbb vbb_core vbb 0
cw_vmid vmid 0 10f
cw_vref vref 0 20f

* ENABLE AT 1 NS, 0.5 NS EDGE
* The dc value serves the ac analyses, which need the cores on. en_low = 1 holds the cores on
* from the operating point for the band search.
Ven en_src 0 dc {vdd} pulse({en_low*vdd} {vdd} 1n 500p 500p 1 2)
Ren en_src en 1k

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

* QVCO
xvco ti_p ti_n tq_p tq_n vctrl vbp vbb_core ibias en b0 b1 b2 b3 b4 b5 vdd_vco 0 qvco
cw_ti_p ti_p 0 10f ; wire 100 um to the buffer
cw_ti_n ti_n 0 10f ; wire 100 um
cw_tq_p tq_p 0 10f ; wire 100 um
cw_tq_n tq_n 0 10f ; wire 100 um

* OUTPUT BUFFERS
* The buffers have their own enable, held on, so that the tap load stays the same when the
* ac analysis turns the cores off. Both samplers track all the time.
Venb enb_src 0 {vdd}
Renb enb_src en_buf 1k
Vsmp smp_src 0 {vdd}
Rsmp smp_src smp 200
xbuf_i ti_p ti_n i ib cml_ip cml_in q seq_dummy en_buf ibias_oi vref vdd 0 outbuf
xbuf_q tq_p tq_n q qb cml_qp cml_qn i seq_ok en_buf ibias_oq vref vdd 0 outbuf
Cl_i i 0 100f
Cl_ib ib 0 100f
Cl_q q 0 100f
Cl_qb qb 0 100f
xsmp_i cml_ip cml_in smp hold_ip hold_in vdd 0 sspd
xsmp_q cml_qp cml_qn smp hold_qp hold_qn vdd 0 sspd

* START SEED
* A noiseless core never leaves its balance point, so a kick, Q a quarter period behind I, stands
* in for noise: 0.4 fC for the start-up, 40 fC for the band search. The ac source is open in the
* transients.
Iki ti_n ti_p pulse(0 {kick} {kick_t} 10p 10p 20p 1)
Ikq tq_n tq_p pulse(0 {kick} {kick_t+62.5e-12} 10p 10p 20p 1)
Iac ti_n ti_p dc 0 ac 1

.control
set num_threads=1

let y_on = 0

* LOWEST BAND IN USE
* Binary search at vctrl 0.40 V for the highest code that still reaches 3.90 GHz, that is the
* lowest code whose band starts at or below it. Code 63 stands if none does.
alterparam en_low = 1
alterparam kick = 2m
alterparam kick_t = 20p
let low = 0
let high = 63
let step = 0
while low < high
  let middle = floor((low + high)/2)
  alterparam code = $&middle
  reset
  tran 5p 4.4025n
  let vt = v(xvco.i_p) - v(xvco.i_n)
  * vt starts at zero, so the kick at 20 ps may or may not count as a rise. Crossings are
  * counted from 0.1 ns, which leaves room for eight periods down to 3.6 GHz.
  meas tran per_search_$&step trig vt val=0 td=0.1n rise=7 targ vt val=0 td=0.1n rise=15
  let f_search = 8e-9/per_search_$&step
  if f_search le 3.9
    let high = middle
  else
    let low = middle + 1
  end
  let step = step + 1
end
let band_code = low
print band_code

* START-UP AND AMPLITUDE
alterparam code = $&band_code
alterparam en_low = 0
alterparam kick = 20u
alterparam kick_t = 2n
reset
tran 5p 80.0025n
let vi = v(ti_p) - v(ti_n)
meas tran t_enable when v(en)=0.85 rise=1
meas tran tap_amp_v max vi from=74n to=80n
let vt = v(xvco.i_p) - v(xvco.i_n)
meas tran tank_amp_v max vt from=74n to=80n
let level = 0.9*tap_amp_v
meas tran t_start when vi=$&level rise=1
let startup_ns = (t_start - t_enable)*1e9
meas tran per_start trig vi val=0 rise=1 from=70n targ vi val=0 rise=13 from=70n
let freq_ghz = 12e-9/per_start
print startup_ns
print tap_amp_v
print tank_amp_v
print freq_ghz

* BODY FORWARD BIAS AND CURRENT
* Sources sit at vss, so the body voltage is the source-body forward bias.
meas tran bd_ip_max max v(xvco.xcore.bd_ip) from=2n to=80n
meas tran bd_in_max max v(xvco.xcore.bd_in) from=2n to=80n
meas tran bd_qp_max max v(xvco.xcore.bd_qp) from=2n to=80n
meas tran bd_qn_max max v(xvco.xcore.bd_qn) from=2n to=80n
let top_i = bd_ip_max + (bd_in_max - bd_ip_max)*(bd_in_max gt bd_ip_max)
let top_q = bd_qp_max + (bd_qn_max - bd_qp_max)*(bd_qn_max gt bd_qp_max)
let body_fwd_max_v = top_i + (top_q - top_i)*(top_q gt top_i)

* The PMOS n-wells sit at their sources, so the forward bias is source minus well.
let nw_ip = v(xvco.xcore.cs_i) - v(xvco.xcore.pb_ip)
let nw_in = v(xvco.xcore.cs_i) - v(xvco.xcore.pb_in)
let nw_qp = v(xvco.xcore.cs_q) - v(xvco.xcore.pb_qp)
let nw_qn = v(xvco.xcore.cs_q) - v(xvco.xcore.pb_qn)
meas tran nw_ip_max max nw_ip from=2n to=80n
meas tran nw_in_max max nw_in from=2n to=80n
meas tran nw_qp_max max nw_qp from=2n to=80n
meas tran nw_qn_max max nw_qn from=2n to=80n
let well_i = nw_ip_max + (nw_in_max - nw_ip_max)*(nw_in_max gt nw_ip_max)
let well_q = nw_qp_max + (nw_qn_max - nw_qp_max)*(nw_qn_max gt nw_qp_max)
let nwell_fwd_max_v = well_i + (well_q - well_i)*(well_q gt well_i)
meas tran i_vbb avg i(Vbb) from=74n to=80n
meas tran i_core avg i(Vcore) from=74n to=80n
let qvco_current_ma = i_core*1e3

* VARACTOR OXIDE
* Largest gate to channel or gate to body voltage of the twelve units, vctrl at 0.40 V. Each
* reading starts at -1, so that a missing net or a failed measure stops the run.
let varactor_oxide_max_v = -1
foreach unit vg1_ip vg2_ip vg3_ip vg1_in vg2_in vg3_in vg1_qp vg2_qp vg3_qp vg1_qn vg2_qn vg3_qn
  let ox = time*0 - 1
  let ox = abs(v(xvco.xcore.$unit) - v(vctrl))
  let ox_body = time*0 - 1
  let ox_body = abs(v(xvco.xcore.$unit) - v(xvco.xcore.vvb))
  let ox_max = -1
  let ox_body_max = -1
  meas tran ox_max max ox from=2n to=80n
  meas tran ox_body_max max ox_body from=2n to=80n
  if ox_max lt 0 or ox_body_max lt 0
    echo "Error: no oxide reading of $unit"
    quit 1
  end
  if ox_max gt varactor_oxide_max_v
    let varactor_oxide_max_v = ox_max
  end
  if ox_body_max gt varactor_oxide_max_v
    let varactor_oxide_max_v = ox_body_max
  end
end
print varactor_oxide_max_v
let body_dc_ua = -i_vbb*1e6/4
print body_fwd_max_v
print nwell_fwd_max_v
print body_dc_ua
print qvco_current_ma

* SMALL-SIGNAL LOOP GAIN
* Conductance across the I taps at the oscillation frequency, cores on and off. A core that did
* not start gives no frequency to measure at, so the gain is not measured either.
if tap_amp_v lt 0.1
  echo "Error: the QVCO did not start, loop gain not measured"
  quit 1
end
let fosc = freq_ghz*1e9
set fsim = $&fosc
ac lin 1 $fsim $fsim
let const.y_on = real(1/(v(ti_p) - v(ti_n)))
alter Ven dc = 0
ac lin 1 $fsim $fsim
let y_off = real(1/(v(ti_p) - v(ti_n)))
let gain = 1 - const.y_on/y_off
* The tank alone must show loss. Anything else means the ac analysis found no tank.
if y_off gt 0
  let loop_gain = gain
  print loop_gain
else
  echo "Error: no tank loss at the oscillation frequency, loop gain not measured"
end
.endc
.end
