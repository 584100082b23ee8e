# fll: slow wake-up of the parked gate lines

With en low, the pfet gate line is parked at vdd so that no current source conducts into vctrl. On enable, the line must fall to about 0.5 V, and only the 20 uA from the bias block discharges it. With the first sources (w=40, l=2), a scratch copy of fll_deadzone at tt that enabled the helper 8 ns before the first reference edge measured only 10.3 uA of up current at vctrl 0.4 V, 4 to 7.5 ns after that edge.

We cut the sources to w=12, l=1.5, which takes the gate area down by more than four and still matches the two currents within 3% at tt. The bench now runs its measured copies enabled from the operating point. The logic must expect the pump currents to ramp up over some tens of ns after fll_en rises. This time has not been measured on the final sizes.
