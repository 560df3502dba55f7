wrdata cases for the measurement tests
* tests/measure.test runs this deck into a scratch folder for rc_ac.data,
* tank_db.data and matched_noise.data. The .data files beside it are
* hand-garbled copies of rc_ac.data.

* RC low-pass, 50 ohm and 1 pF
vin in 0 dc 0 ac 1
r1 in out 50
c1 out 0 1p

* Parallel tank, f0 = 1 / (2 pi sqrt(200 pH * 80 fF)) = 39.789 GHz
iin 0 tank dc 0 ac 1
rt tank 0 100
lt tank 0 200p
ct tank 0 80f

* Matched source and load
vs src 0 dc 0 ac 1
rs src load 50
rl load 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

ac lin 10 1g 10g
wrdata rc_ac.data v(out) v(in)

ac lin 21 38g 42g
let tank_db = db(v(tank))
wrdata tank_db.data tank_db

set sqrnoise
noise v(load) vs lin 3 39g 41g
setplot previous
wrdata matched_noise.data inoise_spectrum
.endc
.end
