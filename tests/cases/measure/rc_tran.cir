RC low-pass transient for the measurement tests
* The tests run this deck in a scratch directory, where it writes rc_tran.data.

vin in 0 dc 0.2 sin(0.2 0.5 40g)
r1 in out 50
c1 out 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1p 600p 500p 0.1p
wrdata rc_tran.data v(out) v(in)
.endc
.end
