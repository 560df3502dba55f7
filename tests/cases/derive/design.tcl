# BITRA interstage filter design inputs, SI units unless named

# Zero for the 60 GHz radio, passband target
set zero_ghz 64
set target_ghz 40

# Code 8 is centred a little below the target, because the cap corners move
# the centres up further at bcs (+1.4 GHz) than down at wcs (-1.2 GHz)
set mid_ghz 39.8

# Resonator. C2 and L1/L2 fix L1 + L2 through eq. (6). A small C1 with L1
# above L2 leaves most of the odd-mode capacitance to the banks, so Cp has the
# range it needs; C1 sits just above the smallest cap_cmim. A large C2 keeps
# L1 small, so larger units (and a wider range) still land code 8 near 40 GHz.
set c2 65e-15
set l_ratio 1.6
set c1 2.2e-15

# Bank switches: the unit width follows the branch Q rule
set w0 rule
set branch_q_min 10

# Switch node bias of trim_bank.spice, a 0.5 um x 3 um rhigh
set rh 10e3

# Estimated wire load on each resonator port, as in wires.spice
set c_wire 4e-15

# Lumped inductors, Q rated at 40 GHz
set inductor_q 15
set inductor_q_ghz 40

set ports ports_typ.txt
set switch switch_typ.txt

# MSB unit side as a share of the unit, for a binary MSB step
set msb_scale 1.0
