.subckt boxqlock ref i ib q qb b0 b1 b2 b3 b4 b5 bias_en vco_en div_en ss_en pump_en fll_en fll_clear preset
+ up_seen dn_seen seq_ok vctrl_high vctrl_low div32 clk vctrl vdd vss

* BIAS
xbias bias_en ibias_vco ibias_obi ibias_obq ibias_pump ibias_fll vbp vbb vmid vref vdd vss bias

* OSCILLATOR
xqvco ti_p ti_n tq_p tq_n vctrl vbp vbb ibias_vco vco_en b0 b1 b2 b3 b4 b5 vdd vss qvco

* OUTPUT BUFFERS
* The Q buffer's flop samples Q on the I output, so seq_ok is high when Q lags I.
* The I buffer's flop samples q, unused, so that i and q carry equal loads.
xobi ti_p ti_n i ib cmli_p cmli_n q seqi vco_en ibias_obi vref vdd vss outbuf
xobq tq_p tq_n q qb cmlq_p cmlq_n i seq_ok vco_en ibias_obq vref vdd vss outbuf

* DIVIDERS
* The Q divider is a disabled dummy that gives Q the same input load as I.
xdiv i div_en div4 div32 vdd vss divider
xdivq q vss div4q div32q vdd vss divider

* SAMPLING PATH
xref ref div4 ss_en smp pulse ref_fll clk vdd vss refpath
xspi cmli_p cmli_n smp hold_p hold_n vdd vss sspd
xspq cmlq_p cmlq_n smp holdq_p holdq_n vdd vss sspd ; dummy load on the Q buffer
xpump hold_p hold_n pulse pump_en ibias_pump vctrl vdd vss sspump
xpumpq holdq_p holdq_n vss vss vdd vmid vdd vss sspump ; disabled dummy, the I pump's gate load on the Q sampler
xlf vctrl vmid preset vdd vss loopfilter

* LOCK-VOLTAGE WINDOW
* On with the QVCO, for the logic's band step after the helper settles
xwin vctrl vmid vco_en vctrl_high vctrl_low vdd vss vctrl_window

* FREQUENCY HELPER
xfll ref_fll div32 fll_en fll_clear up_seen dn_seen ibias_fll vctrl vdd vss fll

* WIRE LOADS
cw_ti_p ti_p vss 10f ; 100 um, core to buffer
cw_ti_n ti_n vss 10f
cw_tq_p tq_p vss 10f
cw_tq_n tq_n vss 10f
cw_cmli_p cmli_p vss 5f ; 50 um, buffer to sampler
cw_cmli_n cmli_n vss 5f
cw_cmlq_p cmlq_p vss 5f
cw_cmlq_n cmlq_n vss 5f
cw_div4 div4 vss 10f ; 100 um
cw_div32 div32 vss 20f ; 200 um, to the helper and the logic
cw_smp smp vss 10f ; 100 um, to both samplers
cw_pulse pulse vss 5f
cw_hold_p hold_p vss 5f
cw_hold_n hold_n vss 5f
cw_vctrl vctrl vss 20f ; 200 um, filter to the core
cw_ref_fll ref_fll vss 10f
cw_ibias_vco ibias_vco vss 30f ; 300 um bias runs
cw_ibias_obi ibias_obi vss 30f
cw_ibias_obq ibias_obq vss 30f
cw_ibias_pump ibias_pump vss 30f
cw_ibias_fll ibias_fll vss 30f
cw_vbp vbp vss 10f
cw_vbb vbb vss 10f
cw_vmid vmid vss 10f
cw_vref vref vss 20f

.ends boxqlock
