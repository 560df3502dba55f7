* case_rest, extracted by Magic
.subckt case_rest a b c d vss
X0 a vss cap_cmim l=10u w=10u
Cw0 a b 1.5e-15
Cw1 c vss 2.5e-15
.ends case_rest
