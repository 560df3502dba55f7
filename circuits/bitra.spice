* BITRA top: core, bias and the drawn inductors' bench models
* bitra_core and bitra_bias are leaf cells: signoff supplies them, and a deck run
* by hand includes bitra_core.spice and bias.spice itself
* Each inductor is its drawn part's bench model (the solved L and pin capacitances with the
* specification's Q of 15 at 40 GHz, second pin grounded); sub is the vss plane under the part
.include inductor_parts.spice

.subckt bitra rf_in rf_out iref det_p det_n t0 t1 t2 t3 det_en vdd vss
xcore rf_in in_m b1 e1 e1_dc c2 vtank1 p1 p2 m1 m2 c4 vtank2 rf_out det_p det_n t0 t1 t2 t3 det_en vb1 vb2 vcas vdet vdd vss bitra_core
xbias iref vb1 vb2 vcas vdet vdd vss bitra_bias
xinput in_m b1 e1 e1_dc c2 vb1 vtank1 vss bitra_stage1_inductors
xresonator p1 p2 m1 m2 vss bitra_resonator_inductors
xoutput c4 vtank2 vss bitra_stage2_inductors
.ends bitra

* input match and stage 1 tank
.subckt bitra_stage1_inductors in_m b1 e1 e1_dc c2 vb1 vtank1 vss
* Lsh at in_m and Lb in series bring Q1's input, with Le, to 50 ohm at 40 GHz.
* Lsh returns to the decoupled vb1, so it also carries the base current with
* no drop outside the mirror loop. The low-Q match keeps 39 to 41 GHz under
* -8 dB while Q1's area mismatch moves its input capacitance.
xlb in_m b1 vss bitra_part_lb
xlsh in_m vb1 vss bitra_part_lsh
xle e1 e1_dc vss bitra_part_le
* Ld1 tunes the collector and the bank's shunt well above the band. The tank's rising
* gain lifts every code's chain centre onto the code that the detector picks, which
* the coupling through the banks would otherwise pull a code or two higher. With the
* 4 pF of vtank1 and its route in series, 87 pH act like 85 pH on an ideal return.
xld1 c2 vtank1 vss bitra_part_ld1
.ends bitra_stage1_inductors

* BCSRR inductors
.subckt bitra_resonator_inductors p1 p2 m1 m2 vss
xl1 p1 p2 vss bitra_part_l1
xl2 m1 m2 vss bitra_part_l2
.ends bitra_resonator_inductors

* stage 2 tank
.subckt bitra_stage2_inductors c4 vtank2 vss
* the stage 2 peak sits near 50 GHz at typ (47 GHz at slow_hot), so its gain still rises
* through the band
xld2 c4 vtank2 vss bitra_part_ld2
.ends bitra_stage2_inductors
