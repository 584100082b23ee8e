* two fingers of one device, one drawn flipped, beside a device on another gate and one of another length
.subckt pair a b g h vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1.0 pd=4.0 as=2.0 ps=6.0 w=5 l=0.15
X1 a h b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.0 as=0.5 ps=3.0 w=2 l=0.15
X2 b g a vss sky130_fd_pr__nfet_01v8 ad=3.0 pd=8.0 as=7.0 ps=16.0 w=5 l=0.15
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=1.0 pd=4.0 as=1.0 ps=4.0 w=5 l=0.5
C0 a vss 1.5f
.ends
