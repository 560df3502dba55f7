* Bench models of two parts
.subckt bitra_part_la p n sub
lind p mid 1e-10
rloss mid n 2
cpin_p p sub 5e-15
cpin_n n sub 5e-15
.ends bitra_part_la

.subckt bitra_part_lb p n sub
lind p mid 2e-10
rloss mid n 4
cpin_p p sub 8e-15
cpin_n n sub 8e-15
.ends bitra_part_lb
