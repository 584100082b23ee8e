bank_caps: switched MIM bank, differential C and Q at 4 GHz
.include ../ip/bank.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.options method=trap
.param code=0 swing=0 toggle=0

* SUPPLY
Vdd vdd 0 {vdd}

* TANK NODES
* The sources stand in for the tank, and their current gives the bank's admittance.
* Each side carries half the differential drive around the 0.9 V tank level.
Vp p 0 dc 0.9 ac 0.5 sin(0.9 {swing/2} 4e9)
Vn n 0 dc 0.9 ac 0.5 180 sin(0.9 {-swing/2} 4e9)

* BIT DRIVERS
Vi0 in0 0 {vdd*(1-(floor(code/1)-2*floor(code/2)))}
Vi1 in1 0 {vdd*(1-(floor(code/2)-2*floor(code/4)))}
Vi2 in2 0 {vdd*(1-(floor(code/4)-2*floor(code/8)))}
Vi3 in3 0 {vdd*(1-(floor(code/8)-2*floor(code/16)))}
Vi4 in4 0 {vdd*(1-(floor(code/16)-2*floor(code/32)))}
Vi5 in5 0 pulse({vdd*(1-floor(code/32))} {vdd*(1-floor(code/32))+toggle*vdd} 20n 50p 50p 150n 400n)
Xinv0 in0 0 0 vdd vdd b0 sky130_fd_sc_hd__inv_2
Xinv1 in1 0 0 vdd vdd b1 sky130_fd_sc_hd__inv_2
Xinv2 in2 0 0 vdd vdd b2 sky130_fd_sc_hd__inv_2
Xinv3 in3 0 0 vdd vdd b3 sky130_fd_sc_hd__inv_2
Xinv4 in4 0 0 vdd vdd b4 sky130_fd_sc_hd__inv_2
Xinv5 in5 0 0 vdd vdd b5 sky130_fd_sc_hd__inv_2
Cwb0 b0 0 20f   $ wire 200 um
Cwb1 b1 0 20f   $ wire 200 um
Cwb2 b2 0 20f   $ wire 200 um
Cwb3 b3 0 20f   $ wire 200 um
Cwb4 b4 0 20f   $ wire 200 um
Cwb5 b5 0 20f   $ wire 200 um

Xbank p n b0 b1 b2 b3 b4 b5 vdd 0 bank

.control
set num_threads=1

* CODE 0
alterparam code=0
reset
ac lin 1 4e9 4e9
let y = -i(vp)
let c = imag(y)/(2*pi*4e9)*1e15
let q = imag(y)/real(y)
set c0 = "$&c"
let g = real(y)
set g0 = "$&g"
echo "c_code0_ff = $&c"
echo "q_code0 = $&q"

* SINGLE BITS
* Each step is printed against code 0, and its Q is that of the added admittance alone.
alterparam code=1
reset
ac lin 1 4e9 4e9
let y = -i(vp)
let step = imag(y)/(2*pi*4e9)*1e15 - $c0
let qstep = step*2*pi*4e9*1e-15/(real(y) - $g0)
set lsb = "$&step"
echo "c_b0_on_ff = $&step"
echo "q_step_b0 = $&qstep"

alterparam code=2
reset
ac lin 1 4e9 4e9
let y = -i(vp)
let step = imag(y)/(2*pi*4e9)*1e15 - $c0
let qstep = step*2*pi*4e9*1e-15/(real(y) - $g0)
echo "c_b1_on_ff = $&step"
echo "q_step_b1 = $&qstep"

alterparam code=4
reset
ac lin 1 4e9 4e9
let y = -i(vp)
let step = imag(y)/(2*pi*4e9)*1e15 - $c0
let qstep = step*2*pi*4e9*1e-15/(real(y) - $g0)
echo "c_b2_on_ff = $&step"
echo "q_step_b2 = $&qstep"

alterparam code=8
reset
ac lin 1 4e9 4e9
let y = -i(vp)
let step = imag(y)/(2*pi*4e9)*1e15 - $c0
let qstep = step*2*pi*4e9*1e-15/(real(y) - $g0)
echo "c_b3_on_ff = $&step"
echo "q_step_b3 = $&qstep"

alterparam code=16
reset
ac lin 1 4e9 4e9
let y = -i(vp)
let step = imag(y)/(2*pi*4e9)*1e15 - $c0
let qstep = step*2*pi*4e9*1e-15/(real(y) - $g0)
echo "c_b4_on_ff = $&step"
echo "q_step_b4 = $&qstep"

alterparam code=32
reset
ac lin 1 4e9 4e9
let y = -i(vp)
let step = imag(y)/(2*pi*4e9)*1e15 - $c0
let qstep = step*2*pi*4e9*1e-15/(real(y) - $g0)
let q = imag(y)/real(y)
let b = imag(y)
set c32 = "$&b"
echo "c_b5_on_ff = $&step"
echo "q_step_b5 = $&qstep"
echo "q_b5_on = $&q"

* MSB CARRY
alterparam code=31
reset
ac lin 1 4e9 4e9
let y = -i(vp)
let carry = ($c32 - imag(y))/(2*pi*4e9)*1e15
set carry = "$&carry"
echo "c_carry_ff = $&carry"

* CODE 63
alterparam code=63
reset
ac lin 1 4e9 4e9
let y = -i(vp)
let c = imag(y)/(2*pi*4e9)*1e15
let q = imag(y)/real(y)
let range = c - $c0
echo "c_code63_ff = $&c"
echo "q_code63 = $&q"
echo "c_range_ff = $&range"

* LSB IN FREQUENCY
* The rest of the tank is 1.13 pF at 4 GHz.
let df = 4000*(1 - 1/sqrt(1 + $lsb/1130))
let dfc = 4000*(1 - 1/sqrt(1 + $carry/1130))
echo "df_lsb_mhz = $&df"
echo "df_carry_mhz = $&dfc"

* OFF PLATES UNDER FULL SWING
* 1.6 V differential peak at code 0, the lowest plate must stay clear of forward bias.
alterparam code=0
alterparam swing=1.6
reset
tran 5p 3n 1n
meas tran plate_off_min_v min v(xbank.plate_p5) from=1n to=3n
meas tran plate_off_max_v max v(xbank.plate_p5) from=1n to=3n

alterparam code=63
reset
tran 5p 3n 1n
meas tran plate_on_min_v min v(xbank.plate_p5) from=1n to=3n
meas tran plate_on_max_v max v(xbank.plate_p5) from=1n to=3n

* MSB SWITCHING
* b5 falls at 20 ns and rises at 170 ns, tank at rest.
alterparam code=32
alterparam swing=0
alterparam toggle=1
reset
tran 50p 250n
let half = v(vdd)[0]/2
let high = 0.95*v(vdd)[0]
meas tran t_off_settle_s trig v(b5) val=$&half fall=1 targ v(xbank.plate_p5) val=$&high rise=1
meas tran t_on_settle_s trig v(b5) val=$&half rise=1 targ v(xbank.plate_p5) val=0.05 fall=1
let t_off = t_off_settle_s*1e9
let t_on = t_on_settle_s*1e9
echo "t_off_settle_ns = $&t_off"
echo "t_on_settle_ns = $&t_on"
.endc

.end
