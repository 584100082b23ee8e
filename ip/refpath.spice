.subckt refpath ref div4 en smp pulse ref_fll clk vdd vss

* REFERENCE INPUT
xin ref vss vss vdd vdd ref_n sky130_fd_sc_hd__inv_2 ; squares the 50 ps edge behind 200 ohm
xrefb ref_n vss vss vdd vdd ref_b sky130_fd_sc_hd__inv_2
xfll ref_n vss vss vdd vdd ref_fll sky130_fd_sc_hd__inv_4 ; two inversions from ref, drives the helper's PFD
cw_ref_n ref_n vss 1f ; wire 10 um
cw_ref_b ref_b vss 1.5f ; wire 15 um

* LOGIC CLOCK
xhalf ref_b half_n vss vss vdd vdd half half_n sky130_fd_sc_hd__dfxbp_1
xclk half vss vss vdd vdd clk sky130_fd_sc_hd__buf_4 ; root of the logic clock tree

* SAMPLING EDGE
xarm ref_b en vss vss vdd vdd arm_n sky130_fd_sc_hd__nand2_1
xdly1 arm_n vss vss vdd vdd dly1 sky130_fd_sc_hd__clkdlybuf4s50_1 ; track window, about 0.7 ns with the rest of the chain
xdly2 dly1 vss vss vdd vdd dly2 sky130_fd_sc_hd__clkdlybuf4s25_1
xdly3 dly2 vss vss vdd vdd late sky130_fd_sc_hd__inv_1
xwin arm_n late vss vss vdd vdd smp_p sky130_fd_sc_hd__nor2_1
xsmp1 smp_p vss vss vdd vdd smp_n sky130_fd_sc_hd__inv_4
xsmp2 smp_n vss vss vdd vdd smp sky130_fd_sc_hd__inv_8 ; falling edge under 40 ps into both samplers
cw_late late vss 1.5f ; wire 15 um

* PUMP PULSE
xtickn div4 en vss vss vdd vdd tick_n sky130_fd_sc_hd__nand2_2
xtick tick_n vss vss vdd vdd tick sky130_fd_sc_hd__clkinv_2
cw_tick tick vss 2f ; wire 20 um

* late is asynchronous to div4. It gets a whole div4 period to settle in
* xsync before anything uses it, so the pulse edges never come from a
* marginal capture. Both edges of the pulse leave the same flop (xpulse).
xsync tick late en vss vss vdd vdd seen sky130_fd_sc_hd__dfrtp_1
xseen tick seen en vss vss vdd vdd seen_d sky130_fd_sc_hd__dfrtp_1
xstart seen_d seen vss vss vdd vdd start sky130_fd_sc_hd__and2b_1
xpulse tick start en vss vss vdd vdd pulse_q sky130_fd_sc_hd__dfrtp_1
xpout pulse_q vss vss vdd vdd pulse sky130_fd_sc_hd__buf_2

.ends refpath
