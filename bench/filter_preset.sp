loop filter preset and impedance
.include ../ip/loopfilter.spice

Vdd vdd 0 {vdd}
Vmid vmid 0 0.85
Vpre preset 0 pulse(0 {vdd} 10n 50p 50p 1600n 10u)
Iac 0 vctrl dc 0 ac 1
x1 vctrl vmid preset vdd 0 loopfilter
.ic v(vctrl)=0.3 v(x1.nz)=0.3

.tran 1n 2200n uic
.meas tran v_preset find v(vctrl) at=1600n
.meas tran t_preset trig v(preset) val={vdd/2} rise=1 targ v(vctrl) val=0.84 rise=1
.meas tran v_hold find v(vctrl) at=2200n

.control
set num_threads=1
run

* R, C1 AND C2
* C2 is read at 300 MHz, where the R branch is nearly a plain resistor, and
* taken out at 3 MHz, where what is left is R in series with C1.
ac dec 1 3meg 300meg
let y = 1/v(vctrl)
let c2_pf = imag(y[2])/(2*pi*real(frequency[2]))*1e12
let z1 = 1/(y[0] - j(2*pi*real(frequency[0])*c2_pf*1e-12))
let r_kohm = real(z1)*1e-3
let c1_pf = -1/(2*pi*real(frequency[0])*imag(z1))*1e12
let zero_mhz = 1e3/(2*pi*r_kohm*c1_pf)
print r_kohm c1_pf c2_pf zero_mhz

ac dec 20 10k 1g
meas ac z_1mhz find vm(vctrl) at=1e6
meas ac z_10mhz find vm(vctrl) at=1e7
.endc
.end
