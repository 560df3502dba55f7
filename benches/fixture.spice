* BITRA bench fixture: supplies, reference, the macro and its trim drivers
* The drivers are the controller's kit buffers on vdig; their inputs trim_d3..trim_d0 and
* det_en_d come from code.spice in the AC benches and from the d_cosim bridges in the tester.
.include supply.spice
vdigital vdig 0 {vdig}
xdut rf_in rf_out iref det_p det_n t0 t1 t2 t3 det_en vdd 0 bitra
xdrivers trim_d3 trim_d2 trim_d1 trim_d0 det_en_d t3 t2 t1 t0 det_en vdig 0 bitra_ctrl_io
