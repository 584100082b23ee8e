core_start: small-signal loop gain of the drawn qvco core with its coils and the lowest band as fixed MIMs
.include ../ip/qvco_core.spice

* BANK AT THE LOWEST BAND
* One MIM on each tank node holds twice the bank's differential capacitance at 3.9 GHz. The code
* is the band_code of qvco_start on the schematic at each corner, and the capacitance that of the
* bank's schematic at that code, both from signoff sim. coil_q tells the corner.
*   tt  code 38  475 fF  21.64 um
*   ss  code 25  422 fF  19.23 um
*   ff  code 54  513 fF  23.94 um
* Each side is sized with the corner's own MIM capacitance and agrees with the bank within 0.3%.
* The bank's loss (Q of 65 at tt, 40 at ss and 133 at ff) is left out.
.param bank_side = {coil_q == 10 ? 19.23 : (coil_q == 12 ? 23.94 : 21.64)}

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vbp vbp_src 0 0.5
Rbp vbp_src vbp 1k
Vbb vbb_src 0 0
Rbb vbb_src vbb 1k
Ivco ibias 0 20u
Vctrl vctrl_src 0 0.4
Rctrl vctrl_src vctrl 1k

* ENABLE AT 1 NS
* The dc value holds the cores on for the first ac analysis.
Ven en_src 0 dc {vdd} pulse(0 {vdd} 1n 500p 500p 1 2)
Ren en_src en 1k

* CORE
xcore ti_p ti_n tq_p tq_n i_p i_n q_p q_n vctrl vbp vbb ibias en vdd 0 qvco_core

* COILS
* The pi model of ip/qvco.spice, series loss from coil_q at 4 GHz.
li i_p1 i_n1 1.4n
rli_p i_p i_p1 {3.14159265*4e9*1.4e-9/coil_q}
rli_n i_n i_n1 {3.14159265*4e9*1.4e-9/coil_q}
cli_p i_p si_p 40f
cli_n i_n si_n 40f
rsi_p si_p 0 50
rsi_n si_n 0 50

lq q_p1 q_n1 1.4n
rlq_p q_p q_p1 {3.14159265*4e9*1.4e-9/coil_q}
rlq_n q_n q_n1 {3.14159265*4e9*1.4e-9/coil_q}
clq_p q_p sq_p 40f
clq_n q_n sq_n 40f
rsq_p sq_p 0 50
rsq_n sq_n 0 50

* BANK STAND-IN
xbi_p i_p 0 sky130_fd_pr__cap_mim_m3_1 w={bank_side} l={bank_side}
xbi_n i_n 0 sky130_fd_pr__cap_mim_m3_1 w={bank_side} l={bank_side}
xbq_p q_p 0 sky130_fd_pr__cap_mim_m3_1 w={bank_side} l={bank_side}
xbq_n q_n 0 sky130_fd_pr__cap_mim_m3_1 w={bank_side} l={bank_side}

* START SEED
* Q a quarter period behind I. The ac source is open in the transient.
Iki ti_n ti_p pulse(0 20u 2n 10p 10p 20p 1)
Ikq tq_n tq_p pulse(0 20u 2.0625n 10p 10p 20p 1)
Iac ti_n ti_p dc 0 ac 1

.control
set num_threads=1

* Made before the first analysis, so they live in the const plot. y_on carries across the ac
* runs, and core_period stays 0 if its measure fails.
let y_on = 0
let core_period = 0

* OSCILLATION FREQUENCY
* The core starts near 25 ns at ss, and its frequency holds to 0.1% from 40 ns on.
tran 5p 45n
let vi = v(ti_p) - v(ti_n)
meas tran core_amp max vi from=40n to=45n
if core_amp lt 0.1
  echo "Error: the core did not start, loop gain not measured"
  quit 1
end
meas tran core_period trig vi val=0 rise=1 from=40n targ vi val=0 rise=16 from=40n
if core_period le 0
  echo "Error: no oscillation period, loop gain not measured"
  quit 1
end
let fosc = 15/core_period
let core_ghz = fosc*1e-9
print core_amp
print core_ghz

* SMALL-SIGNAL LOOP GAIN
* Conductance across the I taps at the oscillation frequency, cores on and off.
set fsim = $&fosc
ac lin 1 $fsim $fsim
let const.y_on = real(1/(v(ti_p) - v(ti_n)))
alter Ven dc = 0
ac lin 1 $fsim $fsim
let y_off = real(1/(v(ti_p) - v(ti_n)))

* The tank alone must show loss. Anything else means the ac analysis found no tank.
if y_off le 0
  echo "Error: no tank loss at the oscillation frequency, loop gain not measured"
  quit 1
end
let startup_gain = 1 - const.y_on/y_off
print startup_gain
.endc
.end
