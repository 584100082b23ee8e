bank: every band of the QVCO at both ends of the control range
.include ../ip/qvco_core.spice
.include ../ip/bank.spice
.include ../ip/qvco.spice

.param code=0 vc=0.4
.options method=trap klu

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vbp vbp_src 0 0.5
Rbp vbp_src vbp 1k
Vbb vbb_src 0 0
Rbb vbb_src vbb 1k
Ivco ibias 0 20u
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
xvco ti_p ti_n tq_p tq_n vctrl vbp vbb ibias en b0 b1 b2 b3 b4 b5 vdd 0 qvco
cw_ti_p ti_p 0 10f ; wire 100 um to the buffer
cw_ti_n ti_n 0 10f ; wire 100 um
cw_tq_p tq_p 0 10f ; wire 100 um
cw_tq_n tq_n 0 10f ; wire 100 um

* BUFFER INPUT LOADS
* Kit capacitors stand in for each buffer input: 30 fF into 50 fF (CML gate) and 25 fF of the first inverter.
* The real buffers make the run four times longer. At codes 31 and 32 at tt they moved the band
* edges by at most 3 MHz, within the scatter of the 8-cycle points.
xli_p1 ti_p gi_p sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87
xli_p2 gi_p 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xli_p3 ti_p 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xli_n1 ti_n gi_n sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87
xli_n2 gi_n 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xli_n3 ti_n 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xlq_p1 tq_p gq_p sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87
xlq_p2 gq_p 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xlq_p3 tq_p 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xlq_n1 tq_n gq_n sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87
xlq_n2 gq_n 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xlq_n3 tq_n 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
* The CML gates take their DC through 100 kohm, which also gives the operating point a path.
xlb_ip gi_p 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=17.5
xlb_in gi_n 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=17.5
xlb_qp gq_p 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=17.5
xlb_qn gq_n 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=17.5

* START KICK
* A 40 fC kick, Q a quarter period after I, puts the tanks near their final swing at once, so
* each point needs only a short transient.
Iki ti_n ti_p pulse(0 1m 20p 40p 40p 0 1)
Ikq tq_n tq_p pulse(0 1m 82.5p 40p 40p 0 1)

.control
set num_threads=1

* EVERY CODE AT 0.40 AND 1.30 V
* Each point starts from its own operating point, because the varactor gate bias needs about
* 10 ns to follow a step of vctrl. The period is the mean of eight cycles from the fifth rising crossing.
* After code 0, each run stops 0.35 ns after fourteen periods of the code before, which is at most
* 26 MHz faster. A run too short for its crossings leaves no figure, so the bench then fails.
let f_bottom = vector(64)*0
let f_top = vector(64)*0
let f_lock_low = 0
let f_lock_high = 0
let index = 0
while index < 64
  let stop_bottom = 4.2025e-9
  let stop_top = 4.2025e-9
  if index > 0
    let stop_bottom = (floor((0.35e-9 + 14e-9/const.f_bottom[index-1])/5e-12) + 0.5)*5e-12
    let stop_top = (floor((0.35e-9 + 14e-9/const.f_top[index-1])/5e-12) + 0.5)*5e-12
  end
  alterparam code = $&index
  alterparam vc = 0.4
  reset
  tran 5p $&stop_bottom
  let vt = v(xvco.i_p) - v(xvco.i_n)
  meas tran per_bottom_$&index trig vt val=0 rise=5 targ vt val=0 rise=13
  let const.f_bottom[index] = 8e-9/per_bottom_$&index
  alterparam vc = 1.3
  reset
  tran 5p $&stop_top
  let vt = v(xvco.i_p) - v(xvco.i_n)
  meas tran per_top_$&index trig vt val=0 rise=5 targ vt val=0 rise=13
  let const.f_top[index] = 8e-9/per_top_$&index
  let index = index + 1
end

* RANGE AND OVERLAP
* A band's overlap with the next lower one is divided by the larger of the two varactor ranges.
setplot const
let range = f_top - f_bottom
let upper = range[0,62]
let lower = range[1,63]
let wider = upper + (lower - upper)*(lower gt upper)
let overlap = (f_top[1,63] - f_bottom[0,62])/wider
let step = f_bottom[0,62] - f_bottom[1,63]
let f_low_ghz = f_bottom[63]
let f_high_ghz = f_top[0]
let overlap_min = vecmin(overlap)
let range_min_mhz = vecmin(range)*1e3
let step_max_mhz = vecmax(step)*1e3
let step_min_mhz = vecmin(step)*1e3
let worst_pair = 0
let index = 0
while index < 63
  if overlap[index] le overlap_min
    let worst_pair = index
  end
  let index = index + 1
end

* KVCO AT THE LOCK CODE
* The lock code is the band whose centre lies nearest 4.000 GHz. Its gain is taken over
* 0.75 to 0.95 V, around vmid, with 24 cycles a point, because the 8-cycle points above
* scatter by about 3 MHz.
let centre = abs((f_top + f_bottom)/2 - 4)
let lock_code = 0
let index = 0
while index < 64
  if centre[index] lt centre[lock_code]
    let lock_code = index
  end
  let index = index + 1
end
alterparam code = $&lock_code
alterparam vc = 0.75
reset
tran 5p 8.0025n
let vt = v(xvco.i_p) - v(xvco.i_n)
meas tran per_lock_low trig vt val=0 rise=5 targ vt val=0 rise=29
let const.f_lock_low = 24e-9/per_lock_low
alterparam vc = 0.95
reset
tran 5p 8.0025n
let vt = v(xvco.i_p) - v(xvco.i_n)
meas tran per_lock_high trig vt val=0 rise=5 targ vt val=0 rise=29
let const.f_lock_high = 24e-9/per_lock_high
setplot const
let kvco_mhz_per_v = (f_lock_high - f_lock_low)*1e3/0.2
let lock_range_mhz = range[lock_code]*1e3

* A missing point leaves a zero and voids the figures.
if vecmin(f_bottom) gt 0
  if vecmin(f_top) gt 0
    print f_low_ghz f_high_ghz overlap_min worst_pair range_min_mhz step_max_mhz step_min_mhz
    print lock_code lock_range_mhz kvco_mhz_per_v
  else
    echo "Error: a band at 1.30 V did not oscillate"
  end
else
  echo "Error: a band at 0.40 V did not oscillate"
end
print f_bottom f_top > bands.txt
.endc
.end
