* Small extracted core for the route insertion tests
.subckt bitra_core rf_in rf_out c2 vdd vss
X2 c2 p1 cap_cmim l=4.75u w=4.75u
X3 c2 xfilter_xbank1_x3 cap_cmim l=2.43u w=2.43u
X4 c2 xfilter_xbank1_x3 cap_cmim l=2.43u w=2.43u
X5 c2 xfilter_xbank1_x2 cap_cmim l=2.47u
+ w=2.47u
Xstage1_xq2 c2 xstage1_q2b xstage1_c1 vss npn13g2 nx=6
X38 vdd c2 vss rppd l=1.56u w=1u
X7 p1 vss cap_cmim l=1.16u w=1.16u
Cw1 c2 vss 4.1e-15
Cw2 c2 p1 5.2704e-16
.ends bitra_core
