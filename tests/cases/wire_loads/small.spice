* A flat netlist in the form Magic extracts, with known wiring capacitance
.subckt core c2 p1 p2 m1 m2 b vss
X0 c2 p1 cap_cmim l=3u w=3u
C0 c2 vss 10e-15
C1 vss c2 2.5f
C2 p1 vss 4e-15
C3 p2 p1 1.5e-15
C4 m1 vss 3e-15
C5 vss m2 0.25e-15
C6 b net_12 6e-15
C7 b vss 7e-15
C8 p2 vss 500a
.ends
