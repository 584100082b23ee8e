capacitance of the QVCO's control input, for the settling run's vctrl
.include ../../ip/qvco_core.spice
.include ../../ip/bank.spice
.include ../../ip/qvco.spice
.include ../../ip/bias.spice

.param vload=0.85
.param bit0=0
.param bit1=0
.param bit2=0
.param bit3=0
.param bit4=0
.param bit5=1

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Von on 0 {vdd}
xbias on ibias_vco ibias_obi ibias_obq ibias_pump ibias_fll vbp vbb vmid_bias vref vdd 0 bias
rob ibias_obi vdd 60k
roq ibias_obq vdd 60k
rpump ibias_pump vdd 60k
rfll ibias_fll vdd 60k
cmid vmid_bias 0 12p

* BANK CODE
Vb0 b0 0 {bit0*vdd}
Vb1 b1 0 {bit1*vdd}
Vb2 b2 0 {bit2*vdd}
Vb3 b3 0 {bit3*vdd}
Vb4 b4 0 {bit4*vdd}
Vb5 b5 0 {bit5*vdd}

* QVCO
* On at its operating point, as in the model's filter bench, so the varactor
* gates sit at their divider taps.
xq ti_p ti_n tq_p tq_n vctrl vbp vbb ibias_vco on b0 b1 b2 b3 b4 b5 vdd 0 qvco

* The operating point of vctrl comes through 10 Mohm, whose admittance is
* taken out of the result.
Vop vop 0 {vload}
Rop vop vctrl 10meg noisy=0
Iac 0 vctrl dc 0 ac 1

* KIT CAPACITOR SCALE
* Two squares of the kit's MIM at this corner, from which the settling run
* sizes its stand-in for the control input.
Vm1 m1 0 dc 0 ac 1
xm1 m1 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Vm2 m2 0 dc 0 ac 1
xm2 m2 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.control
set num_threads=1
* points 0, 2 and 6: 1 MHz, 10 MHz and 1 GHz
ac dec 2 1meg 1g
let y = 1/v(vctrl) - 1/10meg
let c_var_1m = imag(y[0])/(2*pi*1meg)
let c_var_10m = imag(y[2])/(2*pi*10meg)
let c_var = imag(y[6])/(2*pi*1g)
let c_mim10 = -imag(i(vm1)[0])/(2*pi*1meg)
let c_mim20 = -imag(i(vm2)[0])/(2*pi*1meg)
print c_var_1m c_var_10m c_var c_mim10 c_mim20
.endc
.end
