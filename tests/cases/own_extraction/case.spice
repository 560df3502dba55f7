* Two test parts between their pads, and a cap on a
.include parts.spice
.subckt case a b c d vss
xtp a b vss inductor2 w=5u s=2.1u d=31.5u nr_r=1
xtq c d vss inductor2
+ w=6u s=2u d=40u nr_r=2
xc a vss cap_cmim w=10u l=10u
.ends case
