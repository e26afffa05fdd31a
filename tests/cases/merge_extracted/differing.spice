* differing, fingers that each differ from the first in one respect
.subckt differing d g g2 s vss
X0 d g s vss sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
X1 d g s vss sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.5 l=0.15
X2 d g s vss sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.18
X3 d g2 s vss sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
X4 d g s vss sky130_fd_pr__nfet_01v8_lvt ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
X5 d g s vss sky130_fd_pr__nfet_01v8 ad=0.2352 pd=2.24 as=0.1176 ps=1.4 w=0.42 l=0.15
X6 d g s vss sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15 nf=2
.ends differing
