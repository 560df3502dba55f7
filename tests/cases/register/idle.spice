* The controller of macro.spice with two flip-flops outside the word, a counter bit and a shift bit
.subckt block clk test_mode trim[3] trim[2] trim[1] trim[0] det_en VDD VSS
xheld0 q0 clk d0 rst VDD VSS sg13g2_dfrbpq_1
xheld1 q1 clk d1 rst VDD VSS sg13g2_dfrbpq_1
xheld2 q2 clk d2 rst VDD VSS sg13g2_dfrbpq_1
xheld3 q3n clk d3 rst VDD VSS sg13g2_dfrbpq_1
xheld4 q4 clk d4 rst VDD VSS sg13g2_dfrbpq_1
xflip q3 q3n VDD VSS sg13g2_inv_1
xdrive0 trim[0] q0 VDD VSS sg13g2_buf_4
xdrive1 trim[1] q1 VDD VSS sg13g2_buf_4
xdrive2 trim[2] q2 VDD VSS sg13g2_buf_4
xdrive3 trim[3] q3 VDD VSS sg13g2_buf_4
xgate en test_mode q4 VDD VSS sg13g2_and2_1
xdrive4 det_en en VDD VSS sg13g2_buf_2
xcount0 c0 clk dc rst VDD VSS sg13g2_dfrbpq_1
xshift0 s0 clk ds rst VDD VSS sg13g2_dfrbpq_1
.ends block

.subckt bitra_macro rf_in test_mode clk vdig vss
xcore rf_in t0 t1 t2 t3 det_en vss core
xctrl clk test_mode t3 t2 t1 t0 det_en vdig vss block
.ends bitra_macro
