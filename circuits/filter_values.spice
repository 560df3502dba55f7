* Provisional filter values from a chain AC search; scripts/derive.tcl regenerates this file
.param bitra_c1_w=1.10u
.param bitra_c2_w=5.27u
.param bitra_cpf_w=5.52u
.param bitra_cu_w=2.55u
.param bitra_w0=10.57u
.param bitra_l1=198.6p
.param bitra_l2=92.2p
