.subckt refpath ref div4 en smp pulse ref_fll clk vdd vss

* REFERENCE INPUT
xin ref vss vss vdd vdd ref_n sky130_fd_sc_hd__inv_2 ; squares the 50 ps edge behind 200 ohm
xrefb ref_n vss vss vdd vdd ref_b sky130_fd_sc_hd__inv_2 ; one gate and one flop clock
xfll ref_n vss vss vdd vdd ref_fll sky130_fd_sc_hd__inv_4 ; two inversions from ref, drives the helper's PFD
cw_ref_n ref_n vss 1f ; wire 10 um
cw_ref_b ref_b vss 1.5f ; wire 15 um

* LOGIC CLOCK
xhalf ref_b half_n vss vss vdd vdd half half_n sky130_fd_sc_hd__dfxbp_1 ; 62.5 MHz toggle, never reset
xclk half vss vss vdd vdd clk sky130_fd_sc_hd__buf_4 ; root of the logic clock tree

* SAMPLING EDGE
xarm ref_b en vss vss vdd vdd arm_n sky130_fd_sc_hd__nand2_1 ; light load, stops the chain when disabled
xdly1 arm_n vss vss vdd vdd dly1 sky130_fd_sc_hd__clkdlybuf4s50_1 ; track window 0.64 ns at tt, 0.49 at ff, 0.88 at ss
xdly2 dly1 vss vss vdd vdd dly2 sky130_fd_sc_hd__clkdlybuf4s50_1 ; a clkdlybuf4s25_1 here gave only 0.39 ns
xdly3 dly2 vss vss vdd vdd late sky130_fd_sc_hd__inv_2 ; sharp edge into xwin and xsync
xwin arm_n late vss vss vdd vdd smp_p sky130_fd_sc_hd__nor2_4 ; fast pull-down starts the sampling edge
xsmp1 smp_p vss vss vdd vdd smp_n sky130_fd_sc_hd__inv_8 ; fan-out of two into xsmp2
xsmp2 smp_n vss vss vdd vdd smp sky130_fd_sc_hd__inv_16 ; 27 ps fall into both samplers and 100 um, 36 ps at ss
cw_late late vss 1.5f ; wire 15 um

* PUMP PULSE
xtickn div4 en vss vss vdd vdd tick_n sky130_fd_sc_hd__nand2_2 ; one light gate on the divider's output
xtick tick_n vss vss vdd vdd tick sky130_fd_sc_hd__clkinv_2 ; three flop clocks at 1 GHz
cw_tick tick vss 2f ; wire 20 um

* late is asynchronous to div4. It gets a whole div4 period to settle in
* xsync before anything uses it, so a marginal capture can move the pulse
* by one period but never shorten it. The pulse therefore starts at the
* second div4 rising edge after smp falls. Both of its edges leave xpulse.
xsync tick late en vss vss vdd vdd seen sky130_fd_sc_hd__dfrtp_1
xseen tick seen en vss vss vdd vdd seen_d sky130_fd_sc_hd__dfrtp_1
xstart seen_d seen vss vss vdd vdd start sky130_fd_sc_hd__and2b_1
xpulse tick start en vss vss vdd vdd pulse_q sky130_fd_sc_hd__dfrtp_1

* PULSE DRIVER
* The flop's output falls about 10 ps later than it rises. The driver's
* fall path is made that much faster, so the pulse width equals the div4
* period.
xpan pulse_m pulse_q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; light load on the flop
xpap pulse_m pulse_q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; balanced with xpan
xpbn pulse pulse_m vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; wider than the usual ratio, speeds the fall
xpbp pulse pulse_m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives the pump's nand2_4 and 50 um

.ends refpath
