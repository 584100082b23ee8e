outbuf_iq: I/Q error added by the I and Q output buffers on ideal quadrature taps
.include ../ip/outbuf.spice
.include ../ip/sspd.spice

.param f0=4e9 tap_dc=0.9 tap_swing=0.5
.options method=trap

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ioi ibias_oi 0 20u
Ioq ibias_oq 0 20u
Vref vref 0 {vdd-0.4}
Ven en_src 0 {vdd}
Ren en_src en 1k

* QUADRATURE TAPS
* The Q taps lag the I taps by exactly 90 deg. The swing ramps up over the
* first 2 ns so that the input coupling sees no step.
Vswing swing 0 pwl(0 0 2n {tap_swing})
Bi_p si_p 0 v = {tap_dc} + v(swing)*sin(2*pi*{f0}*time)
Bi_n si_n 0 v = {tap_dc} - v(swing)*sin(2*pi*{f0}*time)
Bq_p sq_p 0 v = {tap_dc} - v(swing)*cos(2*pi*{f0}*time)
Bq_n sq_n 0 v = {tap_dc} + v(swing)*cos(2*pi*{f0}*time)
Ri_p si_p ti_p 100
Ri_n si_n ti_n 100
Rq_p sq_p tq_p 100
Rq_n sq_n tq_n 100
cw_ti_p ti_p 0 10f ; wire 100 um
cw_ti_n ti_n 0 10f
cw_tq_p tq_p 0 10f
cw_tq_n tq_n 0 10f

* BUFFERS AND LOADS
* Connected as in the qvco bench, each flop sampling the other buffer's out_p.
* The samplers are held in track.
xbuf_i ti_p ti_n i ib cml_ip cml_in q seq_dummy en ibias_oi vref vdd 0 outbuf
xbuf_q tq_p tq_n q qb cml_qp cml_qn i seq_ok en ibias_oq vref vdd 0 outbuf
Cl_i i 0 100f
Cl_ib ib 0 100f
Cl_q q 0 100f
Cl_qb qb 0 100f
Vsmp smp_src 0 {vdd}
Rsmp smp_src smp 200
xsmp_i cml_ip cml_in smp hold_ip hold_in vdd 0 sspd
xsmp_q cml_qp cml_qn smp hold_qp hold_qn vdd 0 sspd

.ic v(xbuf_i.vg)=1.4 v(xbuf_q.vg)=1.4

.control
set num_threads=1
tran 2p 14.5n 0 5p

* I/Q ERROR AT THE OUTPUTS
* As in the qvco bench, from each rising i to the next rising q at vdd/2, over
* eight cycles from 12 ns, and the same for ib and qb. A cycle counts only when
* all six of its edges are found, and nothing is printed unless all eight count.
meas tran vdd_avg avg v(vdd) from=12n to=14n
let half = vdd_avg/2
meas tran oi1 when v(i)=$&half rise=1 from=12n
meas tran oi9 when v(i)=$&half rise=9 from=12n
let period = (oi9 - oi1)/8
let k = 1
let sum_iq = 0
let sum_iqb = 0
let sum_i = 0
let sum_q = 0
let sum_if = 0
let sum_qf = 0
let complete = 0
while k le 8
  unlet ti tq tib tqb tif tqf
  meas tran ti when v(i)=$&half rise=$&k from=12n
  meas tran tq when v(q)=$&half rise=1 from=$&ti
  meas tran tib when v(ib)=$&half rise=$&k from=12n
  meas tran tqb when v(qb)=$&half rise=1 from=$&tib
  meas tran tif when v(i)=$&half fall=$&k from=12n
  meas tran tqf when v(q)=$&half fall=$&k from=12n
  let sum_iq = sum_iq + tq - ti
  let sum_iqb = sum_iqb + tqb - tib

* DELAYS FROM THE TAPS
* Each edge against the tap crossing before it (I rises at k/f0, Q a quarter
* period later, and both fall half a period after they rise), so a delay is
* read modulo one period.
  let sum_i = sum_i + ti - period*floor(ti/period)
  let sum_q = sum_q + tq - period/4 - period*floor((tq - period/4)/period)
  let sum_if = sum_if + tif - period/2 - period*floor((tif - period/2)/period)
  let sum_qf = sum_qf + tqf - 3*period/4 - period*floor((tqf - 3*period/4)/period)
  let complete = complete + 1 + 0*(ti + tq + tib + tqb + tif + tqf)
  let k = k + 1
end
let out_error = 360*sum_iq/8/period - 90
let iq_error_out_deg = out_error - 360*(out_error gt 180)
let outb_error = 360*sum_iqb/8/period - 90
let iq_error_outb_deg = outb_error - 360*(outb_error gt 180)
let delay_i_ps = sum_i/8*1e12
let delay_q_ps = sum_q/8*1e12
let delay_i_fall_ps = sum_if/8*1e12
let delay_q_fall_ps = sum_qf/8*1e12

* DUTY, SUPPLY AND SEQUENCE
meas tran i_down when v(i)=$&half fall=1 from=12n
meas tran i_up when v(i)=$&half rise=1 from=$&i_down
meas tran i_down2 when v(i)=$&half fall=2 from=12n
let duty_i = (i_down2 - i_up)/(i_down2 - i_down)
meas tran i_supply avg i(vdd) from=12n to=14n
meas tran seq_ok_v avg v(seq_ok) from=12n to=14n
meas tran seq_dummy_v avg v(seq_dummy) from=12n to=14n
let buffers_ma = -i_supply*1e3
if complete = 8
  print iq_error_out_deg iq_error_outb_deg delay_i_ps delay_q_ps delay_i_fall_ps delay_q_fall_ps
else
  echo "outbuf_iq: only $&complete of 8 cycles have all their edges"
end
print duty_i buffers_ma seq_ok_v seq_dummy_v
.endc
.end
