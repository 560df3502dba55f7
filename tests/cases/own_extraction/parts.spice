* Models of the test parts

.subckt bitra_part_tp p n sub
lind p mid 1e-10
rloss mid n 1.0
cpin_p p sub 1e-14
cpin_n n sub 1e-14
.ends bitra_part_tp

.subckt bitra_part_tq p n sub
lind p mid 2e-10
rloss mid n 3.0
cpin_p p sub 2e-14
cpin_n n sub 2e-14
cacross p n 1e-15
.ends bitra_part_tq
