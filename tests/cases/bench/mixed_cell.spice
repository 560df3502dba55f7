* Flat macro whose node q hangs on both held bits through a NAND gate
.subckt bitra_macro t0 t1 vdig vss
X1 n0 s0 vss vss sg13_lv_nmos w=1u l=0.13u
X2 n0 s0 vdig vdig sg13_lv_pmos w=1u l=0.13u
X3 m1 s1 vss vss sg13_lv_nmos w=1u l=0.13u
X4 m1 s1 vdig vdig sg13_lv_pmos w=1u l=0.13u
X5 q n0 mid vss sg13_lv_nmos w=1u l=0.13u
X6 mid m1 vss vss sg13_lv_nmos w=1u l=0.13u
X7 q n0 vdig vdig sg13_lv_pmos w=1u l=0.13u
X8 q m1 vdig vdig sg13_lv_pmos w=1u l=0.13u
.ends bitra_macro
