# Divider first static stage too slow at ss

Our first static /2 after the TSPC used transmission-gate latches, with div2_t one inverter behind div2_b. In scratch runs with the divider_speed stimulus at ss and 4.5 GHz the stage counted 10 div4 edges where 16 were due. Both latches conducted through their NMOS during the 50 ps overlap of the slow clock pair, so data raced through.

We changed all four stages to clocked-inverter (C2MOS) latches, which tolerate that overlap. The next run at ss and 4.5 GHz still divided by 3, because the two-high 1.5 um PMOS could not raise the master node within the clock-low phase at 125 C and the keeper pulled it back. Stage A now has 3 um PMOS in its clocked inverters and a minimum master inverter, and div4 is taken after a_qb so that its load stays off the latch. divider_speed then divided at 4.5 GHz at every corner, with fmax_ghz = 5.73 at ss and 6.96 at tt.
