# BITRA interstage filter design inputs, SI units unless named

# Zero for the 60 GHz radio, passband target
set zero_ghz 64
set target_ghz 40

# Centre of code 8 at typical, on the model, set so that the spare codes
# stay balanced, which derive.tcl reports. The passing range of Cpf is about
# 1 fF wide, so a layout's wiring can move the search to the next grid side
# of Cu or Cpf. On the drawn resonator with stage 2 tuned into the band,
# 39.87 GHz put fast_cold's extracted pick near code 13.5, 39.72 GHz moved the
# search to a narrower range, and 39.78 GHz sized the filter two ways on
# alternate layouts. 39.80 GHz keeps one, with the picks in codes 2 to 13.
set mid_ghz 39.80

# Resonator on the drawn L1 and L2: their bench models with the pin
# capacitances at p1, p2, m1 and m2, and C2 solved for the zero of that
# network. L1 sits well above L2 and C1 just above the smallest cap_cmim, so
# the banks carry most of the odd-mode capacitance and Cp has its range.
set inductor_models ../../../circuits/inductor_parts.spice
set c1 2.2e-15

# Bank switches: the unit width follows the branch Q rule
set w0 rule
set branch_q_min 10

# Finger width of each bit's switch against bit 0's. A binary bank loses
# more of its coupling on the lower bits, because their units are heavier per
# um of switch and their current runs further along both buses, so the
# tester kept the code above the centred one after every carry (code 8 at
# typ 0.26 dB over code 7). These scales come from derive.tcl --balance 1,
# which moves each bit from the least width of the Q rule while that flattens
# the code steps at typ on the drawn buses and the Metal5 strap below.
set switch_scales {1.0 1.16 0.92 0.84}

# Width of both bank buses, um. The c2 and b buses and the p1 and p2 buses
# run on TopMetal1 over the Metal1 plane, the p1 and p2 buses over the Metal5
# strip that carries the lower units, because on Metal5 alone they lost four
# times as much a segment as the c2 bus. 3 um keeps the ladder path of bit 0
# under 1 ohm on each bus.
set bus_width_um 3.0

# Width of the Metal5 strap from the p1 via down to the p1 bus, um. The
# chain's upper mode near 45 GHz sits within a few tenths of a dB of the main
# peak in the network at the upper codes, and the old bus's loss kept it
# under. That loss now sits in this strap, which every switched code shares,
# so it damps the mode as before (1.9 ohm at 40 GHz against 2.0 ohm of bus
# at code 15) and leaves the bits balanced. Once the mode is repaired the
# strap can go to TopMetal1 and give back about 0.6 dB.
set strap_width_um 1.7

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
# upper bits carry less junction capacitance per um, and bits 2 and 3 have
# narrower fingers than binary, so their branches are heavier than binary;
# these shares bring every step near binary.
set unit_scales {1.0 0.88 0.84 0.83}
