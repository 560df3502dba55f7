* BITRA core: the drawn part of the macro
.include stage1.spice
.include filter.spice
.include stage2.spice
.include detector.spice
.subckt bitra_core rf_in in_m b1 e1 e1_dc c2 vtank1 p1 p2 m1 m2 c4 vtank2 rf_out det_p det_n t0 t1 t2 t3 det_en vb1 vb2 vcas vdet vdd vss
xstage1 rf_in in_m b1 e1 e1_dc c2 vtank1 vb1 vcas vdd vss bitra_stage1
xfilter c2 p1 p2 b m1 m2 t0 t1 t2 t3 vss bitra_filter
xstage2 b vb2 c4 vtank2 rf_out vcas vdd vss bitra_stage2
xdetector rf_out det_en vdet det_p det_n vdd vss bitra_detector
.ends bitra_core
