RC step for the bench runner
v1 in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
tran 10p 5n
wrdata rc_ok.data v(out)
.endc
.end
