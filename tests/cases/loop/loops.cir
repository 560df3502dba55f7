Tian probe cases for the loop tests
* tests/loop.test runs this deck into a scratch folder. Every loop is broken
* between its driving node xN and its load node yN, where vpN (load side +)
* and ipN (into the load side) form the probe, and every loop has 1 kohm of
* source resistance (roN) into 1 kohm of load (riN), so its return ratio is
* half its forward gain. The .data files beside it are the first rows of the
* two_pole runs, some of them garbled by hand.
.param probe_v=0 probe_i=0 pi=3.141592653589793

* two_pole: forward -20 / ((1 + jf/10 MHz) (1 + jf/70 MHz)), so T0 = 10
ria ya 0 1k
g1a n1a 0 ya 0 2m
r1a n1a 0 10k
c1a n1a 0 {1 / (2 * pi * 10k * 10meg)}
e2a m2a 0 n1a 0 1
r2a m2a n2a 1k
c2a n2a 0 {1 / (2 * pi * 1k * 70meg)}
e3a d3a 0 n2a 0 1
roa d3a xa 1k
vpa ya xa dc 0 ac {probe_v}
ipa 0 ya dc 0 ac {probe_i}

* three_pole: three poles at 10 MHz and T0 = 1 / cos(70 deg)^3
rib yb 0 1k
g1b n1b 0 yb 0 {2m / cos(70 * pi / 180) ** 3}
r1b n1b 0 1k
c1b n1b 0 {1 / (2 * pi * 1k * 10meg)}
e2b m2b 0 n1b 0 1
r2b m2b n2b 1k
c2b n2b 0 {1 / (2 * pi * 1k * 10meg)}
e3b m3b 0 n2b 0 1
r3b m3b n3b 1k
c3b n3b 0 {1 / (2 * pi * 1k * 10meg)}
e4b d4b 0 n3b 0 1
rob d4b xb 1k
vpb yb xb dc 0 ac {probe_v}
ipb 0 yb dc 0 ac {probe_i}

* low: T0 = 0.5 with a pole at 10 MHz
ric yc 0 1k
g1c n1c 0 yc 0 1m
r1c n1c 0 1k
c1c n1c 0 {1 / (2 * pi * 1k * 10meg)}
e2c d2c 0 n1c 0 1
roc d2c xc 1k
vpc yc xc dc 0 ac {probe_v}
ipc 0 yc dc 0 ac {probe_i}

* high: T0 = 10 with no pole in the sweep
rid yd 0 1k
e1d d1d 0 yd 0 -20
rod d1d xd 1k
vpd yd xd dc 0 ac {probe_v}
ipd 0 yd dc 0 ac {probe_i}

* band_pass: 10 between a 1 MHz high-pass and a 100 MHz low-pass
rie ye 0 1k
e1e m1e 0 ye 0 -20
c1e m1e n1e {1 / (2 * pi * 1k * 1meg)}
r1e n1e 0 1k
e2e m2e 0 n1e 0 1
r2e m2e n2e 1k
c2e n2e 0 {1 / (2 * pi * 1k * 100meg)}
e3e d3e 0 n2e 0 1
roe d3e xe 1k
vpe ye xe dc 0 ac {probe_v}
ipe 0 ye dc 0 ac {probe_i}

* peaked: T0 = 100 with a pole at 1 MHz, plus a resonance of 3 at 2 GHz (Q = 10)
rif yf 0 1k
g1f n1f 0 yf 0 200m
r1f n1f 0 1k
c1f n1f 0 {1 / (2 * pi * 1k * 1meg)}
e2f m2f 0 yf 0 -6
l2f m2f p2f 10n
c2f p2f n2f {1 / ((2 * pi * 2g) ** 2 * 10n)}
r2f n2f 0 {2 * pi * 2g * 10n / 10}
b3f d3f 0 v = v(n1f) + v(n2f)
rof d3f xf 1k
vpf yf xf dc 0 ac {probe_v}
ipf 0 yf dc 0 ac {probe_i}

* positive: T0 = -10 with a pole at 10 MHz, so the feedback is positive
rig yg 0 1k
g1g 0 n1g yg 0 20m
r1g n1g 0 1k
c1g n1g 0 {1 / (2 * pi * 1k * 10meg)}
e2g d2g 0 n1g 0 1
rog d2g xg 1k
vpg yg xg dc 0 ac {probe_v}
ipg 0 yg dc 0 ac {probe_i}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* voltage run
alterparam probe_v = 1
alterparam probe_i = 0
reset
ac dec 100 1k 100g
let load = v(ya)
let driver = v(xa)
let current = i(vpa)
wrdata two_pole_voltage.data load driver current
let load = v(yb)
let driver = v(xb)
let current = i(vpb)
wrdata three_pole_voltage.data load driver current
let load = v(yc)
let driver = v(xc)
let current = i(vpc)
wrdata low_voltage.data load driver current
let load = v(yd)
let driver = v(xd)
let current = i(vpd)
wrdata high_voltage.data load driver current
let load = v(ye)
let driver = v(xe)
let current = i(vpe)
wrdata band_pass_voltage.data load driver current
let load = v(yf)
let driver = v(xf)
let current = i(vpf)
wrdata peaked_voltage.data load driver current
let load = v(yg)
let driver = v(xg)
let current = i(vpg)
wrdata positive_voltage.data load driver current
destroy all

* current run
alterparam probe_v = 0
alterparam probe_i = 1
reset
ac dec 100 1k 100g
let load = v(ya)
let driver = v(xa)
let current = i(vpa)
wrdata two_pole_current.data load driver current
let load = v(yb)
let driver = v(xb)
let current = i(vpb)
wrdata three_pole_current.data load driver current
let load = v(yc)
let driver = v(xc)
let current = i(vpc)
wrdata low_current.data load driver current
let load = v(yd)
let driver = v(xd)
let current = i(vpd)
wrdata high_current.data load driver current
let load = v(ye)
let driver = v(xe)
let current = i(vpe)
wrdata band_pass_current.data load driver current
let load = v(yf)
let driver = v(xf)
let current = i(vpf)
wrdata peaked_current.data load driver current
let load = v(yg)
let driver = v(xg)
let current = i(vpg)
wrdata positive_current.data load driver current
destroy all
.endc
.end
