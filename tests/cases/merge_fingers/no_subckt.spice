X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1.0 pd=4.0 as=2.0 ps=6.0 w=5 l=0.15
