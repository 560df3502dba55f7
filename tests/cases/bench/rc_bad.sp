RC step with a missing model, which ngspice must refuse
v1 in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1p
m1 out in 0 0 nosuchmodel w=1u l=1u
.control
set num_threads=1
tran 10p 5n
.endc
.end
