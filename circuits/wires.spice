* BITRA estimated wire loads of the undrawn core
.subckt bitra_wires rf_in b1 c2 p1 p2 b c4 rf_out vdd vss
* about 0.1 fF/um of Metal5 over substrate, for the lengths of the floor plan
cw_rf_in rf_in vss 6f
cw_b1 b1 vss 4f
cw_c2 c2 vss 6f
cw_p1 p1 vss 4f
cw_p2 p2 vss 4f
cw_b b vss 4f
cw_c4 c4 vss 6f
cw_rf_out rf_out vss 6f
cw_vdd vdd vss 20f
.ends bitra_wires
