* BITRA controller output buffers (sg13g2 cells on vdig)

.subckt bitra_ctrl_io trim_d3 trim_d2 trim_d1 trim_d0 det_en_d trim3 trim2 trim1 trim0 det_en vdig vss

* Trim drivers
Xtrim3 trim3 trim_d3 vdig vss sg13g2_buf_4 $ MSB switches of both banks (up to 60 um of gate) and the route, a few hundred fF against the 1.2 pF limit
Xtrim2 trim2 trim_d2 vdig vss sg13g2_buf_4 $ smaller switches on the same route, and one size for every bit keeps the edges alike
Xtrim1 trim1 trim_d1 vdig vss sg13g2_buf_4 $ smaller switches on the same route, and one size for every bit keeps the edges alike
Xtrim0 trim0 trim_d0 vdig vss sg13g2_buf_4 $ smaller switches on the same route, and one size for every bit keeps the edges alike

* Detector enable
Xdet_en det_en det_en_d vdig vss sg13g2_buf_2 $ only the detector's small enable switches, well under the 0.6 pF limit

.ends bitra_ctrl_io
