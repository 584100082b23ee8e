qvco_start varactor oxide reading on a stub core of known gate voltages
* Every varactor gate sits at 0.8 V, except that gate high_unit swings high_amp about high_dc
* and gate low_unit sits at low_dc. vctrl is at 0.40 V as in qvco_start, the varactors' p-well
* (vvb) at 0.2 V.
.param high_dc=1.0 high_amp=0.9 low_dc=0.8
Vctrl vctrl 0 0.4
.subckt core high=0 low=0
Vvvb vvb 0 0.2
Bvg1_ip vg1_ip 0 V = 0.8 + (high == 0)*(high_dc - 0.8 + high_amp*sin(6.2831853e9*4*time)) + (low == 0)*(low_dc - 0.8)
Bvg2_ip vg2_ip 0 V = 0.8 + (high == 1)*(high_dc - 0.8 + high_amp*sin(6.2831853e9*4*time)) + (low == 1)*(low_dc - 0.8)
Bvg3_ip vg3_ip 0 V = 0.8 + (high == 2)*(high_dc - 0.8 + high_amp*sin(6.2831853e9*4*time)) + (low == 2)*(low_dc - 0.8)
Bvg1_in vg1_in 0 V = 0.8 + (high == 3)*(high_dc - 0.8 + high_amp*sin(6.2831853e9*4*time)) + (low == 3)*(low_dc - 0.8)
Bvg2_in vg2_in 0 V = 0.8 + (high == 4)*(high_dc - 0.8 + high_amp*sin(6.2831853e9*4*time)) + (low == 4)*(low_dc - 0.8)
Bvg3_in vg3_in 0 V = 0.8 + (high == 5)*(high_dc - 0.8 + high_amp*sin(6.2831853e9*4*time)) + (low == 5)*(low_dc - 0.8)
Bvg1_qp vg1_qp 0 V = 0.8 + (high == 6)*(high_dc - 0.8 + high_amp*sin(6.2831853e9*4*time)) + (low == 6)*(low_dc - 0.8)
Bvg2_qp vg2_qp 0 V = 0.8 + (high == 7)*(high_dc - 0.8 + high_amp*sin(6.2831853e9*4*time)) + (low == 7)*(low_dc - 0.8)
Bvg3_qp vg3_qp 0 V = 0.8 + (high == 8)*(high_dc - 0.8 + high_amp*sin(6.2831853e9*4*time)) + (low == 8)*(low_dc - 0.8)
Bvg1_qn vg1_qn 0 V = 0.8 + (high == 9)*(high_dc - 0.8 + high_amp*sin(6.2831853e9*4*time)) + (low == 9)*(low_dc - 0.8)
Bvg2_qn vg2_qn 0 V = 0.8 + (high == 10)*(high_dc - 0.8 + high_amp*sin(6.2831853e9*4*time)) + (low == 10)*(low_dc - 0.8)
Bvg3_qn vg3_qn 0 V = 0.8 + (high == 11)*(high_dc - 0.8 + high_amp*sin(6.2831853e9*4*time)) + (low == 11)*(low_dc - 0.8)
.ends core
.subckt qvco high=0 low=0
xcore core high={high} low={low}
.ends qvco
.param high_unit=11 low_unit=0
xvco qvco high={high_unit} low={low_unit}
.tran 10p 80n
