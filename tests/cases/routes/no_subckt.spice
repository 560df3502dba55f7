* A netlist whose subckt has another name
.subckt bitra_stage1 c2 vss
X2 c2 p1 cap_cmim l=4.75u w=4.75u
.ends bitra_stage1
