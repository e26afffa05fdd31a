* mirror, a differential pair into a current mirror, drawn finger by finger as Magic extracts it
.subckt mirror inp inn out bias vdd vss
X0 vdd mirror mirror vdd sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.56 as=0.28 ps=2.56 w=1 l=0.3
X1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.56 as=0.28 ps=2.56 w=1 l=0.3
X2 vdd mirror out vdd sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.56 as=0.28 ps=2.56 w=1 l=0.3
X3 out mirror vdd vdd sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.56 as=0.28 ps=2.56 w=1 l=0.3
X4 mirror inp tail vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.56 as=0.14 ps=1.28 w=1 l=0.15
X5 tail inp mirror vss sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.28 ps=2.56 w=1 l=0.15
X6 out inn tail vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.56 as=0.14 ps=1.28 w=1 l=0.15
X7 tail inn out vss sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.28 ps=2.56 w=1 l=0.15
X8 tail bias vss vss sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.56 as=0.56 ps=4.56 w=2 l=0.5 m=2 mult=2
X9 tail bias vss vss sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.56 as=0.56 ps=4.56 w=2 l=0.5
X10 bias bias vss vss sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.56 as=0.56 ps=4.56 w=2 l=0.5
X11 vdd bias vss sky130_fd_pr__res_high_po w=1 l=200
C0 out vss 2e-15
C1 vss out 3e-15
C2 mirror tail 1e-15
C3 tail mirror 0.4e-15
.ends mirror
