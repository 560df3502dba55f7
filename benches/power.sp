BITRA supply power in idle, detector off
.include ../circuits/bitra.spice
.include ../circuits/ctrl_io.spice
.include reference.spice

* supplies, reference and drivers at the reset state: code 8, det_en low
* vdd reaches the macro's pin through the same 100 pH as in the RF benches
vsupply supply 0 pwl(0 0 10n {vdd})
lsupply supply vdd 100p
vdigital vdig 0 pwl(0 0 10n {vdig})
* the reference's diode runs on a source of its own, since its current is the bench's
vmaster master 0 pwl(0 0 10n {vdd})
iset set 0 pwl(0 0 10n 100u)
xreference iref set supply master bitra_reference
xdut rf_in rf_out iref det_p det_n t0 t1 t2 t3 det_en vdd 0 bitra
xdrivers trim_d3 trim_d2 trim_d1 trim_d0 det_en_d t3 t2 t1 t0 det_en vdig 0 bitra_ctrl_io
vtrim0 trim_d0 0 0
vtrim1 trim_d1 0 0
vtrim2 trim_d2 0 0
vtrim3 trim_d3 0 {vdig}
vdeten det_en_d 0 0

* 50 ohm terminations, no RF
rsource rf_in 0 50
rload rf_out 0 50

* supplies ramp from zero, so the idle state is reached from a known start
* rather than from an operating point that ngspice may only fake
.tran 0.1n 200n
.meas tran idd avg i(vsupply) from=150n to=200n
.meas tran idig avg i(vdigital) from=150n to=200n
.meas tran power_mw param='-1e3*(idd*vdd+idig*vdig)'

* room left to the reference source: the iref pin against the macro's vdd
.meas tran vdd_pin avg v(vdd) from=150n to=200n
.meas tran iref_pin avg v(iref) from=150n to=200n
.meas tran iref_headroom_v param='vdd_pin-iref_pin'
.end
