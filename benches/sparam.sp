BITRA S-parameters from 1 to 110 GHz at every code
.include ../circuits/bitra.spice
.include ../circuits/ctrl_io.spice
.param code=8

* supplies, reference and drivers
vsupply vdd 0 {vdd}
vdigital vdig 0 {vdig}
iref vdd iref 100u
xdut rf_in rf_out iref det_p det_n t0 t1 t2 t3 det_en vdd 0 bitra
xdrivers trim_d3 trim_d2 trim_d1 trim_d0 det_en_d t3 t2 t1 t0 det_en vdig 0 bitra_ctrl_io
vtrim0 trim_d0 0 {vdig*(code-2*floor(code/2))}
vtrim1 trim_d1 0 {vdig*(floor(code/2)-2*floor(code/4))}
vtrim2 trim_d2 0 {vdig*(floor(code/4)-2*floor(code/8))}
vtrim3 trim_d3 0 {vdig*floor(code/8)}
vdeten det_en_d 0 0

* 50 ohm ports
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
set wr_singlescale
set wr_vecnames
* 1 to 110 GHz in 0.5 GHz steps, with 64 GHz on the grid
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  sp lin 219 1e9 110e9
  set file = sparam_{$code}.data
  wrdata $file s_1_1 s_1_2 s_2_1 s_2_2
  destroy all
end
.endc
.end
