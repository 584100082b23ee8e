.subckt window vctrl vmid en high low vdd vss
xr1 vmid top vss sky130_fd_pr__res_high_po_0p35 l=10
.ends window
