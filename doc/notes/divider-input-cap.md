# Divider clk load differs with en

The Q-side dummy divider is a disabled copy, so its clk load must match the running one. In a scratch run of the divider_speed stimulus at tt the clk pin took 7.67 fF enabled and 6.89 fF disabled. The NAND that gates clk has its output swinging when enabled and stuck high when disabled, so only the running divider pays the Miller charge of its clk devices.

We added xgcomp, an NMOS gate on clk with source and drain on en. It forms a channel only while en is low and supplies the missing charge. divider_speed now reads clk_cap_ff against clk_cap_off_ff as 8.146 and 8.145 fF at tt, 8.063 and 8.165 fF at ss, and 8.271 and 8.218 fF at ff.

## Equal charge is not equal timing

With both dividers in the qvco bench, equal charge still delayed q by about 0.23 ps more than i (+0.34 deg at tt), because xgcomp draws its charge early in the rising edge of clk and the running NAND's Miller charge comes after the crossing. xgcomp was removed, and xgrun (nfet 0.42/0.7 um, source and drain on en_b) now adds early charge to the running copy only. Its length is set for equal delay at i and q, which reads +0.033 deg in the nominal qvco run at tt (`qvco-iq-systematic.md`). divider_speed at tt then reads clk_cap_ff 9.62 fF and clk_cap_off_ff 7.54 fF (`/work/runs/wt_iq2/div_speed_tt`, commit 8efa495).
