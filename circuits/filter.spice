* BITRA interstage filter: lumped BCSRR between two trim banks
.include filter_values.spice
.subckt bitra_filter a p1 p2 b m1 m2 t0 t1 t2 t3 vss
* coupling banks, both on the one code
xbank1 a p1 t0 t1 t2 t3 vss bitra_trim_bank
xbank2 b p2 t0 t1 t2 t3 vss bitra_trim_bank

* resonator capacitors; L1 and L2 are lumped in the top
xc1a p1 vss cap_cmim w={bitra_c1_w} l={bitra_c1_w}
xc1b p2 vss cap_cmim w={bitra_c1_w} l={bitra_c1_w}
xc2a p1 m1 cap_cmim w={bitra_c2_w} l={bitra_c2_w}
xc2b p2 m2 cap_cmim w={bitra_c2_w} l={bitra_c2_w}

* resonator DC bias, p2 follows through L1 and m2 through L2
xrhp p1 vss vss rhigh w=0.5u l=15u b=0
xrhm m1 vss vss rhigh w=0.5u l=15u b=0
.ends bitra_filter
.include trim_bank.spice
