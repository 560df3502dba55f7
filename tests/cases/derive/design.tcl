# BITRA interstage filter design inputs, SI units unless named

# Zero for the 60 GHz radio, passband target
set zero_ghz 64
set target_ghz 40

# Resonator. C2 and L1/L2 fix L1 + L2 through eq. (6).
set c2 40e-15
set l_ratio 0.8
set c1 10e-15

# Bank switches: the unit width follows the branch Q rule
set w0 rule
set branch_q_min 10
set rh 20e3

# Lumped inductors, Q rated at 40 GHz
set inductor_q 15
set inductor_q_ghz 40

set ports ports_typ.txt
set switch switch_typ.txt
