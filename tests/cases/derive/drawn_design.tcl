# BITRA interstage filter design inputs, SI units unless named

# Zero for the 60 GHz radio, passband target
set zero_ghz 64
set target_ghz 40

# Centre of code 8 at typical, on the model. The bank's buses lose more on
# the lower bits, so the extracted core picks code 8 at typ whenever 40 GHz
# lies between codes 7 and 8, and this value centres code 8 on 40 GHz there
# while the spare codes stay balanced, which derive.tcl reports. With the
# extraction line below, 39.84 GHz sized the filter two ways on alternate
# layouts, each one's wiring picking the other, and 39.88 GHz keeps one.
set mid_ghz 39.88

# Resonator. C2 and L1/L2 fix L1 + L2 through eq. (6). A small C1 with L1
# above L2 leaves most of the odd-mode capacitance to the banks, so Cp has the
# range it needs; C1 sits just above the smallest cap_cmim. A large C2 keeps
# L1 small, so larger units (and a wider range) still land code 8 near 40 GHz.
set c1 2.2e-15

# Bank switches: the unit width follows the branch Q rule
set w0 rule
set branch_q_min 10

# Switch node bias of trim_bank.spice, a 0.5 um x 3 um rhigh
set rh 10e3

# Wiring capacitance of the filter's nets, from the extracted core
set wire_loads wire_loads.txt

# Route table of the drawn core, written by the layout
set routes routes.txt

# Lumped inductors, Q rated at 40 GHz
set inductor_q 15
set inductor_q_ghz 40

# Corners: the cap_cmim and rhigh scales of the filter's own devices, and the
# port and switch tables that benches/ports.tcl writes at that corner
set corners {
    typ       {cap 1.0 res 1.0  ports_off ports_typ_off.txt       ports_on ports_typ_on.txt       switch switch_typ.txt}
    slow_cold {cap 1.1 res 1.25 ports_off ports_slow_cold_off.txt ports_on ports_slow_cold_on.txt switch switch_slow_cold.txt}
    slow_hot  {cap 1.1 res 1.25 ports_off ports_slow_hot_off.txt  ports_on ports_slow_hot_on.txt  switch switch_slow_hot.txt}
    fast_cold {cap 0.9 res 0.75 ports_off ports_fast_cold_off.txt ports_on ports_fast_cold_on.txt switch switch_fast_cold.txt}
}

# Extraction allowance
# The wiring of the drawn core is read back from its extraction (wire_loads)
# and its routes from the route table, so what is left is the part that the
# model does not hold: couplings between bank nodes, the stages' own wiring
# and routes, the tank supply routes among them. With the routes at their
# 40 GHz resistance the extracted core's centres lie off the model's by an
# amount that rises with the code in the same way at every corner. On the
# drawn core with the tank supply nodes, one sizing before this one, they lay
# 0.13 GHz below (code 0) to 0.21 GHz above (code 15), and -0.134 GHz plus
# 0.0235 GHz a code fitted every code at the four corners within 0.05 GHz.
# Without the tank supply routes the same core sat 0.16 GHz higher at typ.
# On the drawn core of these values the same line holds within 0.07 GHz, so
# 0.15 GHz is left either side.
set extraction_offset_ghz -0.134
set extraction_slope_ghz 0.0235
set extraction_ghz 0.15

# External inductors at their stated minimum self-resonance pull every
# centre down by up to this much against ideal parts
set srf_shift_ghz 0.5

# A pick that leads a neighbour by less than this may swap with it in the
# detector, so both codes must pass (about 0.1 mV on a 10 mV reading)
set min_lead_db 0.05

# Unit of each bank bit as a share of bit 0's. The wider switches of the
# upper bits carry less junction capacitance per um, so their branches are
# heavier than binary; these shares bring every step near binary.
set unit_scales {1.0 0.88 0.88 0.86}

set inductor_models /work/guard/circuits/inductor_parts.spice
