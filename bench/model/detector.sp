sampler and pump charge against the phase of the I tap
.include ../../ip/refpath.spice
.include ../../ip/sspd.spice
.include ../../ip/sspump.spice
.include ../../ip/bias.spice

* The CML stage is stood in for by a sine of its regulated amplitude behind
* its output impedance. The sine runs fdelta (13.9 MHz) above 4 GHz, so its
* phase at the sampling edge walks 40 deg a reference cycle and nine cycles
* cover the whole circle. The run ends just after the tenth reference edge.
.param cml_amp=0.15
.param cml_drop=0.2
.param cml_r=300
.param fdelta={1/(9*8n)}
.param stop_ns=82

Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* REFERENCE AND DIVIDER
* div4 runs at a quarter of the sine, its rising edge 100 ps (the divider's
* delay) after a rising crossing of the sine.
Vref_src ref_src 0 pulse(0 {vdd} 1n 50p 50p {4n-50p} 8n)
Rref ref_src ref 200
Vdiv4_src div4_src 0 pulse(0 {vdd} 0.1n 30p 30p {2/(4g+fdelta)-30p} {4/(4g+fdelta)})
Rdiv4 div4_src div4 200
cw_div4 div4 0 10f
xref ref div4 en smp pulse ref_fll clk vdd 0 refpath
cw_smp smp 0 10f
cw_pulse pulse 0 5f
cw_ref_fll ref_fll 0 10f
ccl clk 0 5f

* CML OUTPUTS
Vsp sp 0 sin({vdd-cml_drop} {cml_amp} {4g+fdelta} 0 0 0)
Vsn sn 0 sin({vdd-cml_drop} {-cml_amp} {4g+fdelta} 0 0 0)
Rsp sp cml_p {cml_r}
Rsn sn cml_n {cml_r}
Vqp qp 0 sin({vdd-cml_drop} {cml_amp} {4g+fdelta} 0 0 -90)
Vqn qn 0 sin({vdd-cml_drop} {-cml_amp} {4g+fdelta} 0 0 -90)
Rqp qp cmlq_p {cml_r}
Rqn qn cmlq_n {cml_r}
cw_cml_p cml_p 0 5f
cw_cml_n cml_n 0 5f
cw_cmlq_p cmlq_p 0 5f
cw_cmlq_n cmlq_n 0 5f

* SAMPLERS AND PUMP
xs cml_p cml_n smp hold_p hold_n vdd 0 sspd
xsq cmlq_p cmlq_n smp holdq_p holdq_n vdd 0 sspd
cw_hold_p hold_p 0 5f
cw_hold_n hold_n 0 5f
xbias en ibias_vco ibias_obi ibias_obq ibias_pump ibias_fll vbp vbb vmid vref vdd 0 bias
rvco ibias_vco vdd 60k
robi ibias_obi vdd 60k
robq ibias_obq vdd 60k
rfll ibias_fll vdd 60k
cmid vmid 0 12p
cw_ibias_pump ibias_pump 0 30f
xpump hold_p hold_n pulse en ibias_pump vctrl vdd 0 sspump
cw_vctrl vctrl 0 20f

* VCTRL HELD AT VMID
Vctrl vctrl 0 0.85

.tran 10p {stop_ns*1n+5p}
.save v(smp) v(pulse) v(ref) v(cml_p) v(cml_n) v(hold_p) v(hold_n) i(Vctrl)

.control
set num_threads=1
run
let cml = v(cml_p)-v(cml_n)
let held = v(hold_p)-v(hold_n)
let charge = integ(i(Vctrl))
set wr_singlescale
set wr_vecnames
wrdata detector.table v(ref) v(smp) v(pulse) cml held charge
.endc
.end
