* A device line with no model
.subckt bitra_core c2 vss
X2 c2 p1 cap_cmim l=4.75u w=4.75u
X9 c2
.ends bitra_core
