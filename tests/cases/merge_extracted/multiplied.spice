* multiplied, devices that carry a multiplier already, and one written on two lines
.subckt multiplied d g s vdd vss
X0 d g s vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.56 as=0.28 ps=2.56 w=1 l=0.15 m=3 mult=3
X1 d g s vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.56 as=0.28 ps=2.56 w=1 l=0.15
X2 s g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.56 as=0.28 ps=2.56 w=1 l=0.15 m=2
X3 s g vdd vdd sky130_fd_pr__pfet_01v8
+ ad=0.28 pd=2.56 as=0.28 ps=2.56 w=1 l=0.15 m=2
.ends multiplied
