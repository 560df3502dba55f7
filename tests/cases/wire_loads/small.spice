* A flat netlist in the form Magic extracts, with known wiring capacitance
.subckt core c2 p1 p2 m1 m2 b vss
X0 c2 xfilter_xbank1_x3 cap_cmim l=3u w=3u
C0 c2 vss 10e-15
C1 vss c2 2.5f
C2 p1 vss 4e-15
C3 p2 p1 1.5e-15
C4 m1 vss 3e-15
C5 vss m2 0.25e-15
C6 b net_12 6e-15
C7 b vss 7e-15
C8 p2 vss 500a
C9 p1 xfilter_xbank1_y3 4e-15
C10 xstage1_c1 c2 2e-15
C11 c2 p1 1e-15
C12 xfilter_xbank1_x3 xfilter_xbank1_y3 10e-15
C13 xfilter_xbank1_x3 c2 3e-15
C14 xfilter_xbank1_x3 vss 2e-15
C15 xfilter_xbank1_xsw3_g xfilter_xbank1_y3 1.5e-15
C16 xfilter_xbank2_x3 xfilter_xbank2_y3 6e-15
C17 p1 xfilter_xbank1_xsw3_g 0.75e-15
.ends
