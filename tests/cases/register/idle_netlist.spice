* Flat extraction of idle.spice, the nodes that the keepers name
.subckt bitra_macro rf_in test_mode clk vdig vss
M1 xctrl_xheld0_net5 a b vss sg13_lv_nmos
M2 xctrl_xheld0_net2 a b vss sg13_lv_nmos
M3 xctrl_xheld0_net1 a b vss sg13_lv_nmos
M4 xctrl_xheld1_net5 xctrl_xheld1_net2 xctrl_xheld1_net1 vss sg13_lv_nmos
M5 xctrl_xheld2_net5 xctrl_xheld2_net2 xctrl_xheld2_net1 vss sg13_lv_nmos
M6 xctrl_xheld3_net5 xctrl_xheld3_net2 xctrl_xheld3_net1 vss sg13_lv_nmos
M7 xctrl_xheld4_net5 xctrl_xheld4_net2 xctrl_xheld4_net1 vss sg13_lv_nmos
M8 xctrl_xcount0_net5 a b vss sg13_lv_nmos
M9 xctrl_xshift0_net5 a b vss sg13_lv_nmos
.ends bitra_macro
