.subckt loopfilter vctrl vmid preset vdd vss

* LOOP VALUES
* fc = K R Kvco, with K = Q_rad fref. For fc = 5 MHz at 13 kohm and 50 MHz/V the
* detector must give Q_design = 5 MHz / (13 kohm * 50 MHz/V * 125 MHz) = 61.5 fC/rad.
* The zero sits at 1/(2 pi R C1) = 0.57 MHz (R C1 = 281 ns) and the pole at
* 1/(2 pi R C2) = 36 MHz, with C2 = 0.15 pF here plus about 0.19 pF of varactors,
* pumps and wire on vctrl (R C2 = 4.4 ns). Both hold the margin above 50 deg at
* 7.2 MHz with half a reference period of sampling delay.

* ZERO
xr vctrl nz vss sky130_fd_pr__res_high_po w=1 l=38.9 ; 13 kohm with the heads, same width as the bias block's R so gm R tracks
xc1a nz vss sky130_fd_pr__cap_mim_m3_1 w=25 l=24 ; 1.2 pF each, eighteen of them
xc1b nz vss sky130_fd_pr__cap_mim_m3_1 w=25 l=24
xc1c nz vss sky130_fd_pr__cap_mim_m3_1 w=25 l=24
xc1d nz vss sky130_fd_pr__cap_mim_m3_1 w=25 l=24
xc1e nz vss sky130_fd_pr__cap_mim_m3_1 w=25 l=24
xc1f nz vss sky130_fd_pr__cap_mim_m3_1 w=25 l=24
xc1g nz vss sky130_fd_pr__cap_mim_m3_1 w=25 l=24
xc1h nz vss sky130_fd_pr__cap_mim_m3_1 w=25 l=24
xc1i nz vss sky130_fd_pr__cap_mim_m3_1 w=25 l=24
xc1j nz vss sky130_fd_pr__cap_mim_m3_1 w=25 l=24
xc1k nz vss sky130_fd_pr__cap_mim_m3_1 w=25 l=24
xc1l nz vss sky130_fd_pr__cap_mim_m3_1 w=25 l=24
xc1m nz vss sky130_fd_pr__cap_mim_m3_1 w=25 l=24
xc1n nz vss sky130_fd_pr__cap_mim_m3_1 w=25 l=24
xc1o nz vss sky130_fd_pr__cap_mim_m3_1 w=25 l=24
xc1p nz vss sky130_fd_pr__cap_mim_m3_1 w=25 l=24
xc1q nz vss sky130_fd_pr__cap_mim_m3_1 w=25 l=24
xc1r nz vss sky130_fd_pr__cap_mim_m3_1 w=25 l=24

* RIPPLE POLE
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7 ; 0.15 pF, the largest that keeps R C2 under 5.3 ns with the load on vctrl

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
