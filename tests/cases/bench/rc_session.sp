RC divider for the session runner
v1 in 0 1
r1 in out 1k
r2 out 0 1k
.end
