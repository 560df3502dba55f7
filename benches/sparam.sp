BITRA S-parameters from 1 to 110 GHz at every code, detector off and on
.include ../circuits/bitra.spice
.include ../circuits/ctrl_io.spice
.param code=8

.include fixture.spice
.include code.spice

* 50 ohm ports
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
set wr_singlescale
set wr_vecnames
* 1 to 110 GHz in 0.5 GHz steps, with 64 GHz on the grid, detector off and on
foreach det 0 1
  alterparam det = $det
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alterparam code = $code
    reset
    sp lin 219 1e9 110e9
    set file = sparam_{$det}_{$code}.data
    wrdata $file s_1_1 s_1_2 s_2_1 s_2_2
    destroy all
  end
end
.endc
.end
