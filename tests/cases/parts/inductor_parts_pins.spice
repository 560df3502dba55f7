* Own-loss models, lb with no substrate pin
.subckt bitra_part_la p n sub
lind p mid 1e-10
rloss mid n 1
.ends bitra_part_la

.subckt bitra_part_lb p n
lind p mid 2e-10
rloss mid n 2
.ends bitra_part_lb
