* two-finger device drawn both ways round, a shorted dummy and a wire
.subckt cell a b g vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=2 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=5 ps=12 w=2 l=0.15
X2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1.5k pd=2k as=0 ps=0 w=10 l=2
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15
Cw0 a vss 1.5e-15
.ends cell
