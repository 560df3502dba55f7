* BITRA core bench fixture: supplies, reference, the macro top and the trim pins
* The core is the drawn one; the bias and the inductors are the schematic's. With no
* controller buffers in this bench, each pin is driven through 300 ohm, about a buf_4's
* output resistance, from the levels of code.spice.
.include supply.spice
xdut rf_in rf_out iref det_p det_n t0 t1 t2 t3 det_en vdd 0 bitra
rtrim0 trim_d0 t0 300
rtrim1 trim_d1 t1 300
rtrim2 trim_d2 t2 300
rtrim3 trim_d3 t3 300
rdeten det_en_d det_en 300
