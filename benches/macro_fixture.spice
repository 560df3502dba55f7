* BITRA drawn macro bench fixture: supplies, reference, the macro, its inductors and logic levels
* The clock is held low, so the slave latch of every flip-flop holds what the bench's
* keepers give it (the word, or 0 outside it), and rst_n stays high. test_mode follows
* .param det, so det_en follows the register's det_req bit only with det set, as on the chip.
.include supply.spice
.param det=0
vdigital vdig 0 {vdig}
xdut rf_in rf_out iref det_p det_n in_m b1 e1 e1_dc c2 vtank1 p1 p2 m1 m2 c4 vtank2 vb1
+ clk rst_n test_mode cfg_en cfg_data cfg_out vdd vdig 0 bitra_macro
xinput in_m b1 e1 e1_dc c2 vb1 vtank1 0 bitra_stage1_inductors
xresonator p1 p2 m1 m2 0 bitra_resonator_inductors
xoutput c4 vtank2 0 bitra_stage2_inductors
vclock clk 0 0
vreset rst_n 0 {vdig}
vtest test_mode 0 {vdig*det}
venable cfg_en 0 0
vdata cfg_data 0 0
cread cfg_out 0 10f
