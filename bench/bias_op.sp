bias operating point, start-up and vmid preset
.include ../ip/bias.spice

Vdd vdd 0 {vdd}

* ENABLE
* en rises at 100 ns from a kit buffer, so the operating point before it is the power-down state.
Ven en_src 0 pulse(0 {vdd} 100n 100p 100p 10u 20u)
xdrv en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
cw_en en 0 10f ; wire 100 um from the logic

* DUT
xb en ibias_vco ibias_obi ibias_obq ibias_pump ibias_fll vbp vbb vmid vref vdd 0 bias

* CONSUMER LOADS
* Each consumer's input is a diode-connected pfet_01v8 from vdd. The 0 V sources read the currents.
* The QVCO's is the narrowest, so its line sits lowest, near 0.47 V at tt.
Vm_vco vdd s_vco 0
xl_vco ibias_vco ibias_vco s_vco vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as the QVCO's own diode
cw_vco ibias_vco 0 40f ; wire 400 um to the QVCO
Vm_obi vdd s_obi 0
xl_obi ibias_obi ibias_obi s_obi vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_obi ibias_obi 0 40f ; wire 400 um
Vm_obq vdd s_obq 0
xl_obq ibias_obq ibias_obq s_obq vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_obq ibias_obq 0 40f ; wire 400 um
Vm_pump vdd s_pump 0
xl_pump ibias_pump ibias_pump s_pump vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_pump ibias_pump 0 30f ; wire 300 um
Vm_fll vdd s_fll 0
xl_fll ibias_fll ibias_fll s_fll vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_fll ibias_fll 0 30f ; wire 300 um

* Loop filter preset, starting from 0 V because en is low at the operating point.
Cmid vmid 0 12p
Rmid vmid 0 10meg
cw_vbp vbp 0 20f ; wire 200 um to the QVCO
cw_vbb vbb 0 20f ; wire 200 um to the QVCO
cw_vref vref 0 30f ; wire 300 um to both buffers
xg_obi vref vref vref 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; gate load of each buffer's replica
xg_obq vref vref vref 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* GM REPLICA
* Two copies of the reference device sit 1 mV above and below its gate voltage,
* with its drain voltage, and a copy of its resistor carries the resistor's voltage.
* The controlled sources only probe the cell and draw nothing from it.
Eg_hi g_hi 0 xb.na 0 1
Vg_hi g_hi g_hi1 -1m
Eg_lo g_lo 0 xb.na 0 1
Vg_lo g_lo g_lo1 1m
Ed_rep d_rep 0 xb.x1 0 1
Vd_hi d_rep d_hi 0
Vd_lo d_rep d_lo 0
xrep_hi d_hi g_hi1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrep_lo d_lo g_lo1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Er_rep r_rep 0 xb.nr 0 1
Vr_rep r_rep r_rep1 0
xrep_r r_rep1 0 0 sky130_fd_pr__res_high_po w=1 l=12

.options method=trap
.tran 0.1n 2.20005u

.control
set num_threads=1
run
let drop = v(vdd) - v(vref)

* STEADY STATE
meas tran i_vco_a avg i(Vm_vco) from=1.9u to=2.1u
meas tran i_obi_a avg i(Vm_obi) from=1.9u to=2.1u
meas tran i_obq_a avg i(Vm_obq) from=1.9u to=2.1u
meas tran i_pump_a avg i(Vm_pump) from=1.9u to=2.1u
meas tran i_fll_a avg i(Vm_fll) from=1.9u to=2.1u
meas tran v_vbp avg v(vbp) from=1.9u to=2.1u
meas tran v_vbb avg v(vbb) from=1.9u to=2.1u
meas tran v_vmid avg v(vmid) from=1.9u to=2.1u
meas tran v_drop avg drop from=1.9u to=2.1u
meas tran i_supply_a avg i(Vdd) from=1.9u to=2.1u
meas tran i_rep_hi_a avg i(Vd_hi) from=1.9u to=2.1u
meas tran i_rep_lo_a avg i(Vd_lo) from=1.9u to=2.1u
meas tran v_rep_r avg v(r_rep) from=1.9u to=2.1u
meas tran v_line avg v(ibias_vco) from=1.9u to=2.1u
meas tran i_rep_r_a avg i(Vr_rep) from=1.9u to=2.1u

* START-UP AND PRESET
let i_start = 0.9*i_vco_a
let v_settled = v_vmid - 5m
meas tran t_en_s when v(en)=0.9 rise=1
meas tran t_on_s when i(Vm_vco)=$&i_start rise=1
meas tran t_preset_s when v(vmid)=$&v_settled rise=1

* QVCO LINE SETTLING
* The line's filter is shorted only during the start pulse, so the current must be
* within 1 % by its end and stay there.
let i_error = abs(i(Vm_vco) - i_vco_a)/i_vco_a
meas tran t_settled_s when i_error=0.01 fall=last
meas tran i_vco_min_a min i(Vm_vco) from=0.6u to=2.1u
meas tran i_vco_max_a max i(Vm_vco) from=0.6u to=2.1u

* POWER-DOWN
meas tran i_vco_off_a avg i(Vm_vco) from=20n to=90n
meas tran i_supply_off_a avg i(Vdd) from=20n to=90n
meas tran vbp_off avg v(vbp) from=20n to=90n
meas tran vbb_off avg v(vbb) from=20n to=90n
meas tran vmid_off avg v(vmid) from=20n to=90n
meas tran vref_drop_off avg drop from=20n to=90n

* FIGURES
let i_vco_ua = i_vco_a*1e6
let i_obi_ua = i_obi_a*1e6
let i_obq_ua = i_obq_a*1e6
let i_pump_ua = i_pump_a*1e6
let i_fll_ua = i_fll_a*1e6
let gm = (i_rep_hi_a - i_rep_lo_a)/2m
let r_ref = v_rep_r/i_rep_r_a
let gm_ref_us = gm*1e6
let r_ref_kohm = r_ref*1e-3
let gm_r_product = gm*r_ref
let i_vdd_ma = -i_supply_a*1e3
let power_mw = i_vdd_ma*v(vdd)[0]
let t_start_ns = (t_on_s - t_en_s)*1e9
let t_vmid_ns = (t_preset_s - t_en_s)*1e9
let t_settled_ns = (t_settled_s - t_en_s)*1e9
let i_vco_drift_pct = (i_vco_max_a - i_vco_min_a)/i_vco_a*100
let i_vco_off_pa = i_vco_off_a*1e12
let i_vdd_off_na = -i_supply_off_a*1e9
echo "i_vco_ua = $&i_vco_ua"
echo "i_obi_ua = $&i_obi_ua"
echo "i_obq_ua = $&i_obq_ua"
echo "i_pump_ua = $&i_pump_ua"
echo "i_fll_ua = $&i_fll_ua"
echo "vbp = $&v_vbp"
echo "vbb = $&v_vbb"
echo "vmid = $&v_vmid"
echo "vref_drop = $&v_drop"
echo "gm_ref_us = $&gm_ref_us"
echo "r_ref_kohm = $&r_ref_kohm"
echo "gm_r_product = $&gm_r_product"
echo "i_vdd_ma = $&i_vdd_ma"
echo "power_mw = $&power_mw"
echo "t_start_ns = $&t_start_ns"
echo "t_vmid_ns = $&t_vmid_ns"
echo "t_settled_ns = $&t_settled_ns"
echo "i_vco_drift_pct = $&i_vco_drift_pct"
echo "v_line = $&v_line"
echo "i_vco_off_pa = $&i_vco_off_pa"
echo "i_vdd_off_na = $&i_vdd_off_na"
.endc
.end
