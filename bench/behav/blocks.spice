* Behavioural stand-ins for the leaves, with the leaves' own ports. They close
* the loop before the transistor blocks exist, and each can be swapped back in.

.subckt behav_outbuf in_p in_n out_p out_n cml_p cml_n seq_d seq_q en ibias vref vdd vss
+ gain=0.23 vcml=1.4 tcml=15p tout=30p
rib ibias vdd 40k
bcp xcp vss v={vcml} + {gain}*(v(in_p) - v(in_n))/2
bcn xcn vss v={vcml} - {gain}*(v(in_p) - v(in_n))/2
rcp xcp cml_p 1k
rcn xcn cml_n 1k
ccp cml_p vss {tcml/1k}
ccn cml_n vss {tcml/1k}
bop xop vss v={v(vdd)/2}*(1 + tanh(20*(v(in_p) - v(in_n))))
bon xon vss v={v(vdd)/2}*(1 - tanh(20*(v(in_p) - v(in_n))))
rop xop out_p 100
ron xon out_n 100
cop out_p vss {tout/100}
con out_n vss {tout/100}
rsq seq_q vdd 10k
.ends behav_outbuf

.subckt behav_sspd in_p in_n smp hold_p hold_n vdd vss
sp in_p hold_p smp vss track
sn in_n hold_n smp vss track
chp hold_p vss 50f
chn hold_n vss 50f
.model track sw vt=0.9 vh=0 ron=470 roff=1e12
.ends behav_sspd

.subckt behav_sspump hold_p hold_n pulse en ibias vctrl vdd vss
+ gm=0.2m
rib ibias vdd 40k
bp vctrl vss i={gm}*(v(hold_p) - v(hold_n))*0.5*(1 + tanh(40*(v(pulse) - v(vdd)/2)))*0.5*(1 + tanh(40*(v(en) - v(vdd)/2)))
.ends behav_sspump

.subckt behav_loopfilter vctrl vmid preset vdd vss
r vctrl nz 26k
c1 nz vss 12p
c2 vctrl vss 0.3p
sv vctrl vmid preset vss on
sz nz vmid preset vss on
.model on sw vt=0.9 vh=0 ron=2k roff=1e12
.ends behav_loopfilter

.subckt behav_bias en ibias_vco ibias_obi ibias_obq ibias_pump ibias_fll vbp vbb vmid vref vdd vss
i1 ibias_vco vss 20u
i2 ibias_obi vss 20u
i3 ibias_obq vss 20u
i4 ibias_pump vss 20u
i5 ibias_fll vss 20u
evbp vbp vss vdd vss 0.61
vvbb vbb vss 0
vvmid xmid vss 0.85
rmid xmid vmid 5k
evref vref vss vdd vss 0.778
.ends behav_bias

* smp rises dsmp after ref and stays high for wsmp. pulse rises on the first
* div4 edge after smp falls and falls on the next one.
.subckt behav_refpath ref div4 en smp pulse ref_fll clk vdd vss
+ dsmp=0.3n wsmp=0.6n
aadc [ref div4 en] [dref ddiv4 den] toggle_in
adl dref drefd smp_delay
adw drefd drefw width
ainv drefw drefwb inv
aand [drefd drefwb den] dsmp and3
asmpb dsmp dsmpb inv
aone one high
aarm one dsmpb null p2 armed armedb dff
ap1 armed ddiv4 null null p1 p1b dff
ap2 p1 ddiv4 null null p2 p2b dff
ap2b p2 p2n inv
apul [p1 p2n] dpulse and2
atog clkb dref null null dclk clkb dff
adac [dsmp dpulse dref dclk] [smp pulse ref_fll clk] toggle_out
.model toggle_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model toggle_out dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.model smp_delay d_buffer(rise_delay={dsmp} fall_delay={dsmp} input_load=0)
.model width d_buffer(rise_delay={wsmp} fall_delay={wsmp} input_load=0)
.model inv d_inverter(rise_delay=1p fall_delay=1p input_load=0)
.model and2 d_and(rise_delay=1p fall_delay=1p input_load=0)
.model and3 d_and(rise_delay=1p fall_delay=1p input_load=0)
.model high d_pullup(load=0)
.model dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=1p fall_delay=1p data_load=0 clk_load=0 set_load=0 reset_load=0)
.ends behav_refpath
