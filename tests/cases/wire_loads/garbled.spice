* A capacitor whose value is no number
.subckt core c2 p1 p2 m1 m2 b vss
C0 c2 vss 10e-15
C1 p1 vss 4,0f
.ends
