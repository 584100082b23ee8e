vctrl window comparator: trip points against the model's window, supply current, input capacitance when off
.include ../ip/bias.spice
.include ../ip/vctrl_window.spice

* BIAS BLOCK
* vmid comes from the bias block.
Vdd vdd 0 {vdd}
Von on 0 {vdd}
xbias on ibias_vco ibias_obi ibias_obq ibias_pump ibias_fll vbp vbb vmid vref vdd 0 bias
rvco ibias_vco vdd 20k
robi ibias_obi vdd 60k
robq ibias_obq vdd 60k
rpump ibias_pump vdd 20k
rfll ibias_fll vdd 20k

* ON
* vctrl ramps at 10 mV/us through 10 kohm, about the filter's resistor, and
* each output drives a flop input of the logic. The ramp is a transient, since
* the kit's models step gmin at every point of a dc sweep of the bias block.
Vwin vwin 0 {vdd}
Vvc vc_src 0 pwl(0 0.3 5u 0.3 115u 1.4)
Rvc vc_src vctrl 10k
xon vctrl vmid on high low vwin 0 vctrl_window
chigh high 0 5f
clow low 0 5f

* OFF
* A disabled copy with its own supply, on the same vctrl through Vvo.
Vsb vsb 0 {vdd}
Voff off 0 0
Vvo vc_src vctrl_off 0
xoff vctrl_off vmid off high_off low_off vsb 0 vctrl_window

.tran 20n 115u 0 20n
.meas tran high_trip_v find v(vctrl) when v(high)={vdd/2} rise=1
.meas tran low_trip_v find v(vctrl) when v(low)={vdd/2} fall=1
.meas tran vmid_v find v(vmid) at=60u
* The model puts the edges at 0.85 + 0.18 (vdd - 0.85) and 0.60 * 0.85.
.meas tran high_error_mv param='(high_trip_v - 0.85 - 0.18 * (vdd - 0.85)) * 1e3'
.meas tran low_error_mv param='(low_trip_v - 0.6 * 0.85) * 1e3'
.meas tran supply_ua max par('-i(Vwin) * 1e6') from=5u to=115u
.meas tran high_below_v max v(high) from=5u to=20u
.meas tran low_above_v max v(low) from=90u to=115u
* The off copy's vctrl current over 0.40 to 1.30 V is its charging current, so
* at 10 mV/us 1 nA is 100 fF. Its leakage is in the vctrl_leak bench.
.meas tran off_input_ff avg par('i(Vvo) * 1e11') from=15u to=105u
.meas tran off_supply_na max par('-i(Vsb) * 1e9') from=5u to=115u
.meas tran off_high_v max v(high_off) from=5u to=115u
.meas tran off_low_v max v(low_off) from=5u to=115u

.end
