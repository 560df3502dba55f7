* BITRA top: core, bias and the lumped inductors
* bitra_core and bitra_bias are leaf cells: signoff supplies them, and a deck run
* by hand includes bitra_core.spice and bias.spice itself
.include inductor.spice
.subckt bitra rf_in rf_out iref det_p det_n t0 t1 t2 t3 det_en vdd vss
xcore rf_in in_m b1 e1 e1_dc c2 p1 p2 m1 m2 c4 rf_out det_p det_n t0 t1 t2 t3 det_en vb1 vb2 vcas vdet vdd vss bitra_core
xbias iref vb1 vb2 vcas vdet vdd vss bitra_bias

* input match
xlb in_m b1 bitra_ind l=300p
xlsh b1 vb1 bitra_ind l=2n
xle e1 e1_dc bitra_ind l=20p

* tanks
xld1 c2 vdd bitra_ind l=203p
xld2 c4 vdd bitra_ind l=186p

* resonator
xl1 p1 p2 bitra_ind l={bitra_l1}
xl2 m1 m2 bitra_ind l={bitra_l2}
.ends bitra
