* a value that is not a number
.subckt pair a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1.0 pd=4.0 as=two ps=6.0 w=5 l=0.15
.ends
