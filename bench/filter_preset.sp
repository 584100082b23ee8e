loop filter preset and impedance
.include ../ip/loopfilter.spice

Vdd vdd 0 {vdd}
Vmid vmid 0 0.85
Vpre preset 0 pulse(0 {vdd} 10n 50p 50p 600n 10u)
Iac 0 vctrl dc 0 ac 1
x1 vctrl vmid preset vdd 0 loopfilter
.ic v(vctrl)=0.3 v(x1.nz)=0.3

.tran 1n 1200n uic
.meas tran v_preset find v(vctrl) at=600n
.meas tran t_preset trig v(preset) val={vdd/2} rise=1 targ v(vctrl) val=0.84 rise=1
.meas tran v_hold find v(vctrl) at=1200n

.control
set num_threads=1
run
ac dec 20 10k 1g
meas ac z_1mhz find vm(vctrl) at=1e6
meas ac z_10mhz find vm(vctrl) at=1e7
.endc
.end
