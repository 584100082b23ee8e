* the same two fingers with the flipped one first
.subckt pair a b g vss
X2 b g a vss sky130_fd_pr__nfet_01v8 ad=3.0 pd=8.0 as=7.0 ps=16.0 w=5 l=0.15
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1.0 pd=4.0 as=2.0 ps=6.0 w=5 l=0.15
.ends
