* A model with no end
.subckt bitra_part_tp p n sub
lind p mid 1e-10
