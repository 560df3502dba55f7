* Flat macro for the cone tests: two held bits with their line drivers, a bank switch and two dummies
.subckt bitra_macro rf_in iref t0 t1 vdig vdd vss
* bit 0: latch on s0, driver to t0, gate feed and switch
X1 n0 s0 vss vss sg13_lv_nmos w=1u l=0.13u
X2 n0 s0 vdig vdig sg13_lv_pmos w=1u l=0.13u
X3 vss n0 s0 vss sg13_lv_nmos w=1u l=0.13u
X4 vdig n0 s0 vdig sg13_lv_pmos w=1u l=0.13u
X5 t0 n0 vss vss sg13_lv_nmos w=1u l=0.13u
X6 t0 n0 vdig vdig sg13_lv_pmos w=1u l=0.13u
X7 t0 g0 vss rppd w=1u l=2u
X8 g0 vss cap_cmim w=5u l=5u
X9 x0 g0 y0
+ vss sg13_lv_nmos w=4u l=0.13u
X10 x0 vss vss rhigh w=0.5u l=3u
C1 rf_in x0 20f
* bit 1: latch on s1 and driver to t1
X11 m1 s1 vss vss sg13_lv_nmos w=1u l=0.13u
X12 m1 s1 vdig vdig sg13_lv_pmos w=1u l=0.13u
X13 vss m1 s1 vss sg13_lv_nmos w=1u l=0.13u
X14 vdig m1 s1 vdig sg13_lv_pmos w=1u l=0.13u
X15 t1 m1 vss vss sg13_lv_nmos w=1u l=0.13u
X16 t1 m1 vdig vdig sg13_lv_pmos w=1u l=0.13u
* analog side
X17 vss vss vss vss npn13g2 nx=1
X18 vdd iref vss vss npn13g2 nx=1
R1 iref vb 10k
Rkeep0 s0 keep0 1k
Vkeep0 keep0 vss {vdig*(floor(code/1)-2*floor(code/2))}
.ends bitra_macro
