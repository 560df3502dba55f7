* Own-loss models of both parts
.subckt bitra_part_la p n sub
lind p mid 1e-10
rloss mid n 1
cpin_p p sub_p 5e-15
rsub_p sub_p sub 3
cpin_n n sub_n 5e-15
rsub_n sub_n sub 3
.ends bitra_part_la

.subckt bitra_part_lb p n sub
lind p mid 2e-10
rloss mid n 2
cpin_p p sub_p 8e-15
rsub_p sub_p sub 4
cpin_n n sub_n 8e-15
rsub_n sub_n sub 4
.ends bitra_part_lb
