* capacitors, wiring capacitance between the same nets in pieces
.subckt capacitors a b vss
C0 a b 1e-15
C1 b a 2f
C2 a vss 3e-15
C3 a vss 0.5e-15
C4 b vss 1.25e-15
R0 a b 100
.ends capacitors
