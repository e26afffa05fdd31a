* garbled, a device line cut short after its length
.subckt garbled d g s vss
X0 d g s vss sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
X1 d g s vss sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l
.ends garbled
