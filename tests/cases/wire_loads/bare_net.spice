* The net m2 has no wiring capacitance
.subckt core c2 p1 p2 m1 m2 b vss
C0 c2 vss 10e-15
C1 p1 vss 4e-15
C2 p2 vss 4e-15
C3 m1 vss 3e-15
C4 b vss 7e-15
.ends
