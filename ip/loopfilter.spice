.subckt loopfilter vctrl vmid preset vdd vss

* ZERO
xr vctrl nz vss sky130_fd_pr__res_high_po w=1 l=78 ; 26 kohm with the heads, twice the plan's R for the measured Kvco and K
xc1 nz vss sky130_fd_pr__cap_mim_m3_1 w=25 l=24 ; 1.2 pF each, ten of them
xc1b nz vss sky130_fd_pr__cap_mim_m3_1 w=25 l=24
xc1c nz vss sky130_fd_pr__cap_mim_m3_1 w=25 l=24
xc1d nz vss sky130_fd_pr__cap_mim_m3_1 w=25 l=24
xc1e nz vss sky130_fd_pr__cap_mim_m3_1 w=25 l=24
xc1f nz vss sky130_fd_pr__cap_mim_m3_1 w=25 l=24
xc1g nz vss sky130_fd_pr__cap_mim_m3_1 w=25 l=24
xc1h nz vss sky130_fd_pr__cap_mim_m3_1 w=25 l=24
xc1i nz vss sky130_fd_pr__cap_mim_m3_1 w=25 l=24
xc1j nz vss sky130_fd_pr__cap_mim_m3_1 w=25 l=24

* RIPPLE POLE
* The varactors and both pumps add about 0.17 pF on vctrl.
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; 0.3 pF

* PRESET SWITCH
xpbn presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpbp presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* Long channels keep the off leakage into vctrl low at 125 C.
xsn vctrl preset vmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp vctrl presetb vmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* A second pair presets C1 directly, so the preset doesn't wait on R C1.
xszn nz preset vmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xszp nz presetb vmid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_vmid vmid vss 10f ; wire 100 um from bias

.ends loopfilter
