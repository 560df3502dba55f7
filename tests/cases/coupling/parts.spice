* Two parts in two holders inside one top, as bitra.spice places the drawn inductors
.subckt bitra_part_la p n sub
lind p mid 100p
rloss mid n 1m
.ends bitra_part_la

.subckt bitra_part_lb p n sub
lind p mid 400p
rloss mid n 1m
.ends bitra_part_lb

.subckt holder_a a b vss
xla a b vss bitra_part_la
.ends holder_a

.subckt holder_b a b
+ vss
xlb a b vss bitra_part_lb
.ends holder_b

.subckt pair in out vss
xfirst in middle vss holder_a
xsecond middle out vss holder_b
.ends pair
