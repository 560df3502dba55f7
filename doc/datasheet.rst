BITRA 40 GHz receive amplifier
==============================

BITRA is a 40 GHz low-noise receive amplifier hard macro in IHP SG13G2 for a
dual-band radio chip. Two npn13G2 cascodes sit around an interstage filter
that is the lumped equivalent of a broadside-coupled split-ring resonator
(BCSRR). The resonator puts a transmission zero near 64 GHz, where the
co-located 60 GHz radio transmits, and two 4-bit banks of series coupling
capacitors (Cp) move the passband without moving the zero. A production
tester trims each part once: in test mode it applies a 40 GHz tone, steps the
code and keeps the code with the largest detector output. A small controller
in sg13g2 standard cells holds the code and the test-mode state.

Design
------

Stage 1 is an inductively degenerated cascode. Six emitters at 5.5 mA sit a
little below the fT peak, where the minimum noise figure is lowest. With Le
(30 pH) they show about 36 - j65 ohm at 40 GHz, and two parts bring that to
50 ohm: Lsh (164 pH) from in_m, behind the input DC block, to the decoupled
mirror node vb1, and Lb (129 pH) in series to Q1's base. Each part's 14 fF
a pin is part of the match. Lsh also
carries Q1's base current from the mirror, so the base feed has no drop
outside the mirror loop. The match is of low Q and centred on 40 GHz,
because the kit's HBT area mismatch moves Q1's input capacitance, and
39 to 41 GHz stays under -8 dB on every mismatch sample. Its collector tank
(Ld1, 87 pH) is loaded by R1 (1.5 kohm rppd), which sets the filter's source
resistance. Stage 2 is a second cascode at 7 mA with R2 (295 ohm) as the
filter's load, and its tank (Ld2, 159 pH with 14 fF a pin, and 10 fF of
tuning at c4) peaks near 47 GHz at typ, so its gain still rises through the
band but lifts the chain's upper mode near 45 GHz less. A 78 fF
series capacitor taps the 50 ohm load up across that tank. Q4's base
decoupling sits behind a 100 ohm base stopper, which keeps the output's real
part positive up to 110 GHz against the inductance of the base lines.

Each tank returns to a supply node of its own rather than to vdd. Ld1 and R1
end on vtank1 and Ld2 on vtank2, and each node is held at RF ground by a
local cap_cmim (4 pF for stage 1 and 3 pF for stage 2, about 1 ohm at
40 GHz) drawn beside the collector, with its bottom plate on the stage's
emitter ground. Each node is fed from vdd through 10 ohm of rppd, which drops
56 mV in stage 1 and 69 mV in stage 2 at typ and damps the ring of the local
capacitors with the supply's inductance near 5 GHz. vdd itself has 1.3 pF
under the detector for the detector and the bias. The macro therefore needs
no decoupling beyond its pin, and it tolerates the series inductance at the
vdd pin given under Operating conditions.

Both stages hang on one regulated HBT mirror fed with 100 uA at iref. A PMOS
on vdd drives the mirror node vbm and carries every base current of the
stages and the detector, and an npn13G2 pair compares the master's collector
(the iref pin) with a 94 % tap of vbm and drives the PMOS gate. The pin
therefore sits near 0.9 to 1.0 V, at least 0.69 V below vdd, where the
chip's own PMOS current source can feed it. A 0.4 mA pull-down keeps the
PMOS well on, so a falling reference step settles as fast as a rising one,
and 1.2 pF with 1 kohm from the PMOS gate to iref compensates the loop (see
Mirror loop).

The filter is sized by scripts/derive.tcl on the exact network of "Miniaturized
Resonator and Bandpass Filter for Silicon-Based Monolithic Microwave and
Millimeter-Wave Integrated Circuits" (Section II), with the drawn L1 and L2
and their pin capacitances in its network. C2 (73.8 fF) with L1 and L2
fixes the zero, and the banks set the passband through Cp. A larger Cp also
couples the filter more strongly, so on its own the code with the largest S21
at 40 GHz would drift towards the most coupled end of the range. We run the
banks near coupling saturation (a 24.8 fF fixed part beside units of 9.2 to 11.0 fF)
and tune both tanks above the band, so that their tilt lifts the centred
code, which keeps the tester's pick within about one code of the code
centred nearest 40 GHz at every corner.

derive.tcl works from four sets of tables in tests/cases/derive, each
written by its own generator, and `make filter` writes
circuits/filter_values.spice from the design file
tests/cases/derive/design.tcl.

.. list-table::
   :header-rows: 1
   :widths: 26 26 48

   * - Tables
     - Generator
     - Content
   * - ports_CORNER_off.txt, ports_CORNER_on.txt
     - `make ports` (benches/ports.tcl)
     - stage 1 and stage 2 port admittances and gains at each corner, stage 2
       with the detector off and on
   * - switch_CORNER.txt
     - `make ports`
     - the pi model of each bank bit's switch, off, at 1.08 V and at the
       corner's vdig
   * - wire_loads.txt
     - `make wire-loads` (scripts/wire_loads.tcl, after `make layout`)
     - the extracted wiring of the filter's nets, the banks' inner nodes and
       the couplings across each switch
   * - routes.txt
     - `make routes` (a copy of the layout's route table)
     - every drawn RF route, of which those on the filter's nets enter the
       network as series L and R, the bank buses as ladders

The extracted core with its routes sits off derive.tcl's network by an
amount that rises with the code in the same way at every corner, so
derive.tcl moves each code's response by -0.134 GHz plus 0.0235 GHz a code
and judges the tester's rule on that prediction (the basis is in the design
file). Most of the offset is the 1 to 2 pH that the tank supply routes add
to each tank, which the port tables do not hold. The routes inside the
stages and at the output are not in the network and are left to the
allowance.

A design is accepted only if, at every corner, the code with the largest
S21 at 40 GHz (detector on) is the code centred nearest 40 GHz (detector
off), within codes 2 to 13 and within 0.45 GHz. A neighbour within 0.05 dB
of the pick may swap with it in the detector, so it must pass as well. The
extracted core may lie 0.15 GHz either side of the prediction, and external
inductors at their stated minimum self-resonance pull every centre down by
up to 0.5 GHz (Inductor self-resonance), and the picks that this window
admits must lie within codes 2 to 13 too. No step may exceed 0.5 GHz, the
codes must span 1.25 times the mid-code spread over the corners plus the
window's half width, and the spare codes must balance within one code.

The layout reads its sizes from filter_values.spice and derive.tcl reads the
layout's routes and wiring, so a resize is repeated until neither changes
(`make filter`, then `make layout routes wire-loads`, and again). `make all`
checks that the port tables, the filter values, the wire loads and the route
table all match what their generators give now. With the routes at their
40 GHz resistance the codes lost span, and both tanks were tuned higher so
that a smaller fixed Cp keeps the pick on the centred code. On the tank
supply nodes each tank's capacitor and route sit in series with its
inductor and add loss, so Ld1 and R1 are sized for a loaded Q near 10. On
the drawn L1 and L2 the codes span 4.75 to 4.90 GHz over the corners in
derive.tcl's network.

Each bank branch has a unit group on both sides of an sg13_lv_nmos switch
whose nodes are held at vss by rhigh, so an open branch puts less than one
unit on the resonator port. Every bit must lose the same share of its
coupling, or the tester keeps the code above a carry. The bank's four buses
therefore run on TopMetal1 3 um wide, each bit's switch has its own finger
width (9.62, 11.16, 8.85 and 8.08 um for bits 0 to 3), set by derive.tcl
against the bit's whole ladder path on both buses, and the loss that damps
the upper mode sits in a Metal5 strap from the p1 via to its bus that every
switched code shares. The switch gates are fed from the controller's
buffers through their own 2 kohm feeds with decoupling, which keeps RF off
the trim lines. The detector is an emitter follower tapped off rf_out beside
a matched replica, and the tester reads det_p - det_n. It runs only while
test_mode is high and the register's det_req bit is set. The 35 fF tap
passes 0.77 of rf_out to the follower's base, so the pick's reading clears
the tester's 5 mV minimum with the tone 1 dB low, and the 3.3 kohm base
feeds let the base settle well before the reading.

The drawn core (bitra_core) holds the stages with their tank supply nodes,
the filter capacitors and switches, and the detector. The inductors are lumped outside it, with a Q of
15 at 40 GHz, and each inductor pin of the core sits on the device terminal
it serves, so the values below count everything from the pins outwards. The
bias is drawn as a block of its own (Macro).

`make layout` draws the core in Magic from the kit's generators. The npn13G2
cells come from the kit's KLayout PCell, and a KLayout step adds the
EXTBlock and nSD layers that Magic leaves out of its poly resistors. The
filter's capacitor sizes are read from circuits/filter_values.spice as the
core is drawn. At 40 GHz a route is an inductor as large as the design's own
(a 3 um TopMetal1 line over a Metal1 plane has 0.42 nH/mm), so the core's
floor plan is built around a short RF path. The filter lies along the
bottom, with each bank's fixed Cp hanging from its upper bus at the
resonator end. Stage 1 stands upside down over bank 1, so that Q2's
collector sits over that bus's feed, and stage 2 stands over bank 2 with
Q3's base over its feed. The detector sits over stage 2 with its tap over
the output match. Each cascode base decoupling and the stage 2 emitter
bypass stand beside their transistors. Stage 1's tank capacitor stands in a
column right of Q1 and Q2, and stage 2's above its emitter bypass, each with
its bottom plate bridged on Metal5 to the stage's bypass plate, its 10 ohm
feed along an edge and the vtank pin on the top-plate corner nearest the
collector. Every RF line runs on TopMetal1 over a Metal1 ground plane tied
to vss, and the banks' lower buses run on Metal5 over the plane. vdd and
vcas run on TopMetal1 rails above the blocks and vss on rails above and
below, joined by a TopMetal2 strap, with TopMetal2 drops to each block.

The routes' inductance and resistance are counted in every RF figure: at
code 0 the filter's path from Q2's collector to Q3's base holds 27.1 pH and
1.05 ohm of route, and at typ the routes move the mid-code centre of the
extracted core from 41.73 to 39.93 GHz. The filter is sized with them. Each
route's R is its value at 40 GHz, for the strip and its return in the plane,
and the benches insert that value at every frequency. It therefore
overstates the loss below the band and understates it at 64 GHz, by up to
the square root of 1.6 on the thick strips, and rejection and stability keep
their margins either way. Against R at DC the loss at 40 GHz costs 0.47 dB
of S21 at the trimmed centre at typ and slow_hot, and raises NF by 0.08 dB
at typ and 0.15 dB at slow_hot. These route figures come from the search
bench on the extracted core in the CI run of revision b41244c, and on copies
of that revision with R at DC or with every route at zero length, at typ and
slow_hot.

.. list-table::
   :header-rows: 1
   :widths: 10 10 8 14 26 32

   * - Inductor
     - Value
     - Q at 40 GHz
     - Self-resonance
     - Pins of the core
     - Where the pins sit
   * - Lsh
     - 164.4 pH
     - 15
     - 103.8 GHz
     - in_m to vb1
     - Cin's bottom plate, the base return capacitor
   * - Lb
     - 128.9 pH
     - 15
     - 107.5 GHz
     - in_m to b1
     - Cin's bottom plate, Q1's base
   * - Le
     - 29.8 pH
     - 15
     - above 300 GHz
     - e1 to e1_dc
     - Q1's emitter, the emitter bypass capacitor
   * - Ld1
     - 88.0 pH
     - 15
     - 155.3 GHz
     - c2 to vtank1
     - Q2's collector (c2 at 59.9, 105.6 um), the stage 1 tank capacitor's
       top plate (vtank1 at 59.8, 128.5 um)
   * - L1
     - 102.1 pH
     - 15
     - 127.4 GHz
     - p1 to p2
     - the resonator capacitors under each bank's fixed Cp
   * - L2
     - 63.5 pH
     - 15
     - above 300 GHz
     - m1 to m2
     - the bottom plates of the two C2
   * - Ld2
     - 158.9 pH
     - 15
     - 106.5 GHz
     - c4 to vtank2
     - Q4's collector (c4 at 150.6, 122.1 um), the stage 2 tank capacitor's
       top plate (vtank2 at 138.4, 145.3 um)

Each inductor is the drawn part of the same name (Drawn inductors, below),
and every row judges it through its bench model: the solved L and pin
capacitances, with a series resistance for a Q of exactly 15 at 40 GHz with
the second pin grounded. The value is the solve's L_eff at 40 GHz and the
self-resonance the solve's. The integrator lands these parts and no others,
since every row rests on their capacitance.
vtank1 and vtank2 are the tank supply nodes, so Ld1 and Ld2 return there and
never to vdd. The places are the label centres in the drawn core's own
coordinates, whose outline runs from (-62.0, -12.3) to (241.4, 243.0) um. The
part's self-resonance must lie above the figure given, which
`make inductor-srf` shows to be enough (see Inductor self-resonance below).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 22 54

   * - Pin
     - Direction
     - Level
     - Function
   * - rf_in
     - input
     - 50 ohm, DC-blocked
     - RF input, through the core's DC block to the match (Lsh to vb1 and Lb
       to Q1's base, both from in_m)
   * - rf_out
     - output
     - 50 ohm, DC-blocked
     - RF output
   * - vdd
     - supply
     - 1.8 V
     - analog supply, decoupled inside the macro (see Operating conditions
       for the series inductance it tolerates)
   * - vdig
     - supply
     - 1.2 V
     - controller and trim drivers
   * - vss
     - ground
     -
     - the one ground of the macro
   * - iref
     - input
     - 100 uA into the pin, at 0.91 to 1.01 V
     - bias reference, from a PMOS current source on vdd. The pin sits 0.69 V
       or more below vdd at every corner
   * - det_p, det_n
     - output
     - DC
     - detector output and its replica
   * - clk
     - input
     - vdig logic, up to 100 MHz
     - controller clock
   * - rst_n
     - input
     - vdig logic
     - asynchronous reset, active low
   * - test_mode
     - input
     - vdig logic
     - enables the detector
   * - cfg_en, cfg_data
     - input
     - vdig logic
     - serial write of the register
   * - cfg_out
     - output
     - vdig logic
     - serial read-back of the register

Macro
-----

BITRA ships as one hard macro, bitra_macro, 322.10 um wide and 493.05 um
tall, with its GDS and LEF in build/macro after `make macro`. The bias
stands above the core, close to the rails that its feeds reach, and the
controller's routed block stands below the core behind its bottom vss rail,
away from the RF path, with the 5.4 pF vdig decoupling capacitor beside it.
The LEF gives the macro's size, each pin on its own metal and obstructions
over every other shape. Coordinates below are in um in the macro's own
frame, whose origin lies 68.74 um right of its left edge and 124.80 um above
its bottom edge, as in the LEF.

Every RF and supply pin is on TopMetal2 at an edge. rf_in and rf_out lie on
opposite edges, each between two vss pads 2.5 um away, on the ends of the
core's 50 ohm TopMetal1 lines, so the macro adds no RF stub of its own. The
logic pins face the integrator's logic on the bottom edge, each a short
Metal4 rectangle reached from the controller through Metal5, so that the
pin holds the edge rectangle alone.

.. list-table::
   :header-rows: 1
   :widths: 16 14 12 58

   * - Pin
     - Layer
     - Edge
     - Box (x1, y1, x2, y2)
   * - rf_in
     - TopMetal2
     - left
     - -68.74, 162.85, -64.04, 168.85
   * - rf_out
     - TopMetal2
     - right
     - 248.66, 145.85, 253.36, 151.85
   * - vss
     - TopMetal2
     - left, right, top
     - pads -68.74, 155.35, -58.74, 160.35 and -68.74, 171.35, -58.74,
       176.35 beside rf_in; 243.36, 138.35, 253.36, 143.35 and 243.36,
       154.35, 253.36, 159.35 beside rf_out; the strap -61.74, 245.50,
       -58.74, 368.25 at the top
   * - vdd
     - TopMetal2
     - top
     - -52.00, 226.35, -46.00, 368.25
   * - vdig
     - TopMetal2
     - bottom
     - 76.16, -124.80, 82.16, -117.83
   * - iref
     - TopMetal2
     - top
     - 45.26, 363.65, 48.26, 368.25
   * - det_p
     - TopMetal2
     - top
     - 151.91, 245.55, 154.61, 368.25
   * - det_n
     - TopMetal2
     - top
     - 237.31, 245.55, 240.01, 368.25
   * - clk
     - Metal4
     - bottom
     - 14.94, -124.80, 15.46, -123.34
   * - rst_n
     - Metal4
     - bottom
     - 24.54, -124.80, 25.06, -123.34
   * - test_mode
     - Metal4
     - bottom
     - 34.14, -124.80, 34.66, -123.34
   * - cfg_en
     - Metal4
     - bottom
     - 43.74, -124.80, 44.26, -123.34
   * - cfg_data
     - Metal4
     - bottom
     - 53.34, -124.80, 53.86, -123.34
   * - cfg_out
     - Metal4
     - bottom
     - 62.94, -124.80, 63.46, -123.34

The external inductors land on pins in place, on their devices' own
terminals. Eight of them are 6 um TopMetal2 pads over their TopMetal1, and
the LEF's TopMetal2 obstruction stops 2 um short of each pad, so a part has
the pad and a 2 um ring around it free, with nothing of the macro above.
The other five lie under TopMetal1 of other nets (the input DC block over
in_m, the vtank1 plate over b1 and e1, the Cp plates over m1 and m2). They
are pins on their own metal for LVS, but no part can land on them yet, and
signoff/pending lists them.

.. list-table::
   :header-rows: 1
   :widths: 14 16 40 30

   * - Terminal
     - Layer
     - Pad (x1, y1, x2, y2)
     - Part
   * - e1_dc
     - TopMetal2
     - 13.26, 172.35, 19.26, 178.35
     - Le, stage 1 emitter return
   * - c2
     - TopMetal2
     - 56.89, 102.40, 62.89, 108.40
     - Ld1, Q2's collector
   * - vtank1
     - TopMetal2
     - 56.76, 125.45, 62.76, 131.45
     - Ld1, stage 1 tank supply
   * - p1, p2
     - TopMetal2
     - 56.89, 74.38, 62.89, 80.38 and 143.06, 74.38, 149.06, 80.38
     - L1
   * - c4
     - TopMetal2
     - 148.19, 119.30, 154.19, 125.30
     - Ld2, Q4's collector
   * - vtank2
     - TopMetal2
     - 135.36, 142.25, 141.36, 148.25
     - Ld2, stage 2 tank supply
   * - vb1
     - TopMetal2
     - -23.64, 172.35, -15.84, 178.35 (on the drop from the bias)
     - Lsh return
   * - in_m
     - Metal5, under TopMetal1
     - -47.74, 147.35, -43.74, 181.35
     - Lb and Lsh
   * - b1
     - Metal1, under TopMetal1
     - 54.46, 120.44, 56.26, 123.75
     - Lb, Q1's base
   * - e1
     - Metal2, under TopMetal1
     - 51.26, 118.72, 54.89, 120.12
     - Le, Q1's emitter
   * - m1, m2
     - Metal5, under TopMetal1
     - 65.37, 77.03, 66.57, 86.15 and 139.38, 77.03, 140.58, 86.15
     - L2

The boxes are those of the LEF that `make macro` writes and reads back
(build/macro/lef_pins.txt) on this revision. `signoff run
signoff/bitra_macro.toml` judges the macro's DRC, LVS, extraction and LEF.

.. figure:: bitra_macro_layout.png

   The drawn macro, the bias at the top, the core in the middle and the
   controller with its vdig decoupling at the bottom (`make macro-png`).

The macro is placed, not routed, by layout/bitra_macro.tcl in Magic.
layout/macro_parts.py first merges the three GDS files with the children of
the core and the bias renamed apart, because the two Magic sessions number
their generated cells alike, and layout/pins.py reads each block's port
labels and the metal under them. The bias stands with its vb1 pad over the
core's vb1 drop. Its supply pads drop straight onto the core's vss, vcas and
vdd rails, and vdet and vb2 cross the channel between the two on TopMetal1
runs of their own. The controller's trim and det_en pins climb on Metal4,
jog on Metal5 at a level each and climb again to the core's trim lines. Two
TopMetal1 straps join its vss ring to the core's bottom rail, and vdig comes
in on TopMetal2 from the bottom edge to its vdd ring and to the 60 um square
cap_cmim beside it. Magic writes the LEF with `lef write -hide`, so its pins
are the labelled shapes and its obstructions cover everything else.
circuits/bitra_macro.spice, the macro's schematic without its inductors, is
written by `make macro-netlist` from the flow's final Verilog and DEF, with
the core, the bias and the devices of circuits/macro_devices.spice.

The bias is drawn in Magic from the kit's generators like the core (`make
bias-layout`). Its HBTs stand in one row at a 7.2 um pitch with a dummy at
each end (the cascode diode, the master and the error amplifier's pair).
The PMOS output device and the pair's loads stand in one n-well with
dummies beside the loads, and every rppd runs vertically under the HBT that
it serves. Ccas, Cbm and Cc lie along the top. Its pins are TopMetal2 pads,
vb1, vss, vcas, vdd, vdet and vb2 from left to right along the bottom edge
and iref on the top edge, so that the macro runs each feed straight down to
the core.

The controller is hardened by the stock ORFS flow as bitra_ctrl_block
(rtl/bitra_ctrl_block.sv), which is bitra_ctrl behind the kit cells that
drive the switch lines: four sg13g2_buf_4 on trim[3:0] and an sg13g2_buf_2
on det_en. flow/keep.tcl marks the five drivers do-not-touch before the
floorplan, so that the resizer and the port buffering leave them as
instantiated. flow/pdn.tcl lifts the mark for the global supply connection
alone, because that step skips such cells. flow/pins.tcl places every pin
of the block on Metal4 as a 0.2 by 0.72 um rectangle at the die's edge,
9.6 um apart: trim[0] to trim[3] and det_en on the top edge, which faces
the core, and clk, rst_n, test_mode, cfg_en, cfg_data and cfg_out on the
bottom edge. The block's timing constraints are given under Flow bench in
BITRA verification.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Setting
     - Value
     - Reason
   * - Die
     - 94.5 um square, core 56.7 um (15 rows), 80 cells after the flow (14
       flip-flops, the five drivers and the flow's input and output
       buffers)
     - the stock power grid's TopMetal straps need 53.6 um of core each way
   * - Clock tree
     - clusters of 8 sinks at most, a buffer every 100 um
     - the Liberty fanout limit of 8 holds on the tree too
   * - Tracks
     - pitch 0.48 um in x and 0.42 um in y on Metal1 to Metal5
     - the platform's tracks miss the cells' pin grid
   * - Global routing
     - layer adjustment 0.3
     -
   * - Fill
     - sg13g2_fill_1 to sg13g2_fill_8, placed before detailed routing
     - decap cells are left out, and the router sees the fill

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 16 22

   * - Quantity
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - vdd
     - 1.71
     - 1.8
     - 1.89
     - V
   * - vdig
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Junction temperature
     - -40
     - 27
     - 85
     - C
   * - iref
     -
     - 100
     -
     - uA
   * - clk frequency
     -
     -
     - 100
     - MHz
   * - Source and load impedance
     -
     - 50
     -
     - ohm
   * - Series inductance at the vdd pin, with no decoupling outside the macro
     -
     - 100
     - 500
     - pH
   * - Voltage left across the iref source (vdd less the pin's voltage)
     - 0.69
     - 0.87
     -
     - V

The iref source's voltage is the project's row iref_headroom in the CI run
of revision 7affb71 (power bench, extracted core); the Mirror loop section
gives it at every corner.

The corners of verification are typ (tt, 1.8 V, 27 C), slow_cold and
slow_hot (ss with the wcs resistor, capacitor and HBT models, 1.71 V,
-40 C and 85 C) and fast_cold (ff with bcs, 1.89 V, -40 C), with vdig at
1.2, 1.08 and 1.32 V.

Every bench feeds the vdd pin through 100 pH with no decoupling outside the
macro, and iref from a PMOS current source on the same supply (a
diode-connected sg13_lv_pmos of 20 um by 1 um, fed with 100 uA, and its
twin), so the macro sees only what a chip gives it. Each tank returns to its
own decoupled node, so the pin's inductance hardly reaches the RF path.
`make supply-sweep` runs the search and sparam benches at every corner with
100 to 500 pH at the pin, and every row they judge moves by less than a unit
of its fourth digit over that range, apart from K, whose least value rises
from 90.2 to 91.1 at fast_cold. The sparam bench at 1, 2 and 5 nH at
slow_cold and fast_cold (`signoff sim signoff/bitra.toml sparam --at
lpin=1n,2n,5n`) keeps K at 8.7 or more up to 2 nH (35.0 at 1 nH) and gives
0.41 at 5 nH (fast_cold, detector on), with rejection, abs(Delta) and the
code map still met. The table's maximum is the largest inductance at which
every row of both benches was run at every corner. These runs were made on
revision f17e637, whose circuits and benches are those of revision 7affb71
and its CI run, on the extracted core with its routes and the schematic
bias.

Results
-------

.. include:: results.rst

Each transistor figure comes from ngspice on the extracted core and bias
(capacitance only) with the core's drawn routes' series L and R inserted,
the controller's kit buffers at transistor level and the drawn inductors'
bench models (every pair coupled at its floor-plan place in the sparam and
macro benches), at every corner and on the fixed mismatch seeds. vdd reaches
the pin through 100 pH and iref comes from the bench's PMOS source. The iref
headroom comes from the power bench, on the extracted core and bias as they
are. core_s21_centre takes the extracted core with the schematic bias,
bias_overshoot the extracted bias with the schematic core, and
macro_s21_centre the whole extracted macro with its own controller. The
model's rows compare the Verilog-A model with that circuit (model_s21) or
judge the model's own figures (model_s11 and model_iip3), with every element
taken from block runs of that circuit. The controller rows come from the RTL
in Icarus and from the stock OpenROAD flow on the controller. A stretch row
is printed and gates nothing.

.. include:: operating_point.rst

Inductor self-resonance
-----------------------

This sweep was made on the lumped inductors of the previous revision, and
its minimums bounded parts that an integrator would build. The rows now
judge the drawn parts with their solved capacitance, so the sweep is kept as
the record of that revision and no longer bounds the design. On that
revision every row of the specification was judged with lumped inductors. A built part also carries a winding capacitance, Cw = 1 /
((2 pi f)^2 L) for a self-resonance f, and `make inductor-srf` shows that the
minimum self-resonances in the table are enough. It runs the search and
sparam benches through signoff at every corner and mismatch sample, with
every inductor carrying the capacitance of its class's self-resonance at
once, and steps the self-resonance down until a step fails. A step fails
where a row of those benches fails (S21, NF, S11 on the corners and samples,
the trimmed centre, rejection at every code, K and abs(Delta) from 1 to
110 GHz), where a pick leaves codes 2 to 13, or where any code's centre falls
by more than the 0.5 GHz that derive.tcl sizes the filter for. The
inductors on the filter's nodes (L1, L2 and Ld1, whose winding capacitance
loads the bank's input) form one class, and the match and the output tank
the other, which steps first.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Step
     - Result
     - First failing step
   * - Lb, Lsh, Le and Ld2, with the filter's class at 800 GHz
     - passes down to 100 GHz, the ladder's lowest step
     - none
   * - L1, L2 and Ld1, with the others at 100 GHz
     - passes down to 350 GHz
     - 300 GHz: code 0 falls by 0.561 GHz at fast_cold
   * - Every inductor at its minimum at once (350 and 100 GHz)
     - every row passes, every pick within codes 2 to 13
     - not stepped further

With every part at its minimum the worst figures are S21 at the trimmed
centre 15.87 dB, NF 5.70 dB and S11 -12.05 dB at slow_hot (-9.64 dB on a
slow_hot mismatch sample), the trimmed centre 0.45 GHz from 40 GHz at
slow_hot (0.47 GHz on a typ sample), rejection 46.5 dB, K 103.9 and
abs(Delta) 0.923. The mid-code centre falls by 0.35 to 0.44 GHz against
ideal parts, and the largest fall of any code is 0.45 GHz (code 3 at
fast_cold), which derive.tcl's allowance holds. The filter's parts need the
highest self-resonance: at 350 GHz L1 may carry 2.0 fF across its pins, L2
3.3 fF and Ld1 2.4 fF. The drawn parts below carry their capacitance to the
substrate instead, several times these figures, and the sweep never
modelled that.

The sweep ran 17 steps and a confirming run in 4171 s of wall time and
20,455 s of CPU time on six cores (`make inductor-srf SRF_CORES=6`), on
revision f17e637, whose circuits and benches are those of revision 7affb71,
and its summary is in build/srf/summary.txt.

Drawn inductors
---------------

Every inductor is drawn from the table in layout/inductor_parts.txt: six by
the kit's inductor2 PCell, some at the end of a paired TopMetal2 lead that
is solved as part of the part, and Le as a straight TopMetal2 strip over the
vss plane. A lead carries both pins beyond the PCell's own to the part's
terminals. `make inductor-cells` draws them (layout/inductors.py, which
refuses a diameter below the PCell's own minimum, because the PCell would
widen it without a word), reads each into Magic with `gds readonly true`
(layout/inductor_read.tcl) and runs the kit's KLayout DRC on each without
the density rules. `make inductors-em` solves each with Palace as a two-port
from its pins over the kit's typical interconnect stack and 200 um of
silicon at 2 S/m (the kit here gives no substrate resistivity, so the 50 ohm
cm is ours), with the Metal1 plane as vss beyond the part's IND marker only:
the window under the marker stays open, as the kit's PCell keeps every fill
layer out of it. After each solve the mesh is read back, and a PEC triangle
inside the marker fails the part. The figures are at 40 GHz from the solves
recorded in circuits/inductor_solves (doc/inductor_em.txt), with Q taken
with the second pin grounded and the self-resonance where that input turns
capacitive. They are field-solver figures of the drawn parts, not of an
extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 8 9 20 11 7 11 12 22

   * - Part
     - Value
     - Drawn: w, s, d, turns, lead
     - L_eff
     - Q
     - Cp = Cn
     - Self-resonance
     - Cell, outline with lead
   * - L2
     - 63.4 pH
     - 5, 2.1, 31.5 um, 1
     - 63.51 pH
     - 16.8
     - 5.41 fF
     - above 300 GHz
     - bitra_l2, 101.5 by 102.5 um
   * - Ld1
     - 87 pH
     - 6, 2.1, 39.5 um, 1, 25 um
     - 88.03 pH
     - 16.7
     - 8.02 fF
     - 155.3 GHz
     - bitra_ld1, 111.5 by 137.5 um
   * - L1
     - 101.5 pH
     - 8, 2.1, 45.4 um, 1, 40 um
     - 102.10 pH
     - 17.6
     - 10.73 fF
     - 127.4 GHz
     - bitra_l1, 121.4 by 162.4 um
   * - Ld2
     - 160 pH
     - 8, 2.1, 79.5 um, 1
     - 158.87 pH
     - 26.5
     - 11.57 fF
     - 106.5 GHz
     - bitra_ld2, 155.5 by 156.5 um
   * - Lb
     - 125 pH
     - 8, 2.1, 57 um, 1, 45 um
     - 128.86 pH (+3.1 %)
     - 18.7
     - 12.29 fF
     - 107.5 GHz
     - bitra_lb, 133.0 by 179.0 um
   * - Lsh
     - 160 pH
     - 8, 2.1, 82 um, 1
     - 164.37 pH (+2.7 %)
     - 26.5
     - 11.85 fF
     - 103.8 GHz
     - bitra_lsh, 158.0 by 159.0 um
   * - Le
     - 30 pH
     - strip 8 um wide, 60.6 um long
     - 29.77 pH
     - 30.5
     - 4.41, 4.42 fF
     - above 300 GHz
     - bitra_le, 8 by 62.6 um

.. image:: inductor_parts.png
   :alt: The seven drawn inductors, each with its IND marker and any paired lead

Every row of the specification now judges these parts through their bench
models, and their pin capacitance moved the circuit. Lb at 240 pH and Lsh
at 500 pH carried 20 and 24 fF at in_m, which turned the shunt there
capacitive and took S11's minimum above 49 GHz (-8.48 dB at typ over 39 to
41 GHz). We measured Q1's input at b1 and swept the match with each part's
capacitance scaled with its value: a series Lb near 130 pH and a shunt Lsh
near 160 pH centre it. Both are one turn at w = 8 um, so every part now
reaches the specification's Q of 15 on its own loss, Lsh with 26.5. Ld2 at
182 pH carried 12.8 fF a pin, which pulled the stage 2 peak from 52 to
45 GHz and tilted the chain's gain towards the higher codes (see the
results below), so Ld2 is redrawn at 160 pH. Lb and Lsh lie 3.1 % and 2.7 %
above their values, which leaves the match's minimum a little below 40 GHz
(S11 -14.6 dB at typ). The other parts are those of the previous revision,
each within 1.2 % of its value.

Over the open window the parts are smaller than over the solid Metal1
plane of the first solves. Lsh at 500 pH never reached a Q of 15: its turn
carried 25 fF a pin and resonated at 47.4 GHz, so a larger turn lost Q
faster than it gained inductance. Five attempts, each one solve at 40 GHz
on the record's mesh, gave these figures before the match changed.

.. list-table::
   :header-rows: 1
   :widths: 40 20 10 30

   * - Lsh attempt
     - L_eff at 40 GHz
     - Q
     - Note
   * - one turn, w = 8 um, d = 210 um
     - 404.9 pH
     - 7.0
     - 29.6 fF a pin
   * - one turn, w = 4 um, d = 210 um
     - 454.7 pH
     - 7.3
     - drawn, the best Q
   * - two turns, w = 8 um, d = 90 um
     - 1159 pH apparent
     - -3.9
     - past its self-resonance
   * - one turn, w = 4 um, d = 222 um
     - 469.1 pH
     - 5.1
     -
   * - one turn, w = 3 um, d = 214 um
     - 477.9 pH
     - 6.4
     -

Lb and Lsh share in_m, so the redrawn pair is also solved together at its
places in the floor plan as a four-port on a coarser mesh (17,525
tetrahedra, 2122 s of CPU, 10 um on the faces). There their coupling is
k = -0.0003 at 40 GHz (the Neumann integral of the two turns in free space
gives -0.0016), and the record is circuits/inductor_groups. Solved alone at
40 GHz on a coarse mesh of 10 um (spot solves of `scripts/inductor_em.tcl
--freqs 1,40 --size 10 --edge 6`, 73 and 96 s of CPU, kept in no record),
Lb gave 122.5 pH and Lsh 161.0 pH, 5 % and 2 % under their production
solves, which is how far the coarse mesh can be trusted for sizing.

The solver is held by a known answer in tests/inductor_em.test: a single
turn of 150 um outside at 1 GHz on one coarse mesh against the closed form
of a circular loop of the same area (317.9 pH), within -15 % to +5 %. It
lands 9.6 % under, and a copy of the solver patched to close the window
again, a deliberate test bug, lands 38.4 % under and fails. On a straight
TopMetal2 strip 8 um wide the solver gives L' 1.1 % under and C' 4.7 % over
the microstrip closed form that the routes use, and on L2 a finer mesh moves
L_eff by 0.47 % and the pin capacitance by 1.34 %, and the whole part differs
from its mirrored half by 0.08 % (doc/inductor_em_check.txt). Each part was
solved at 15 frequencies from 1 to 300 GHz, one core a job, in 953 s (Le)
to 5672 s (Lsh) of CPU time; Lb, Lsh and Ld2 ran their frequencies in two
to five jobs side by side.

Each part has two models, both a pi fitted to the solve by least squares
over its points from 1 to 110 GHz below its self-resonance, which a pi
cannot follow past. The bench model (circuits/inductor_parts.spice) takes
the series R that makes its own Q at 40 GHz, second pin grounded, exactly
15; the own-loss model (circuits/inductor_parts_own.spice) takes the
solve's series resistance and a resistor under each pin capacitor for the
substrate, and is used by `make inductor-parts` alone. The table's figures
are those that `make inductor-models` writes into the two files' headers from
the recorded solves.

.. list-table::
   :header-rows: 1
   :widths: 8 16 12 12 12 20 20

   * - Part
     - Fitted band
     - L
     - Cp = Cn
     - R for Q 15
     - Worst error, 1 to 110 GHz
     - Own-loss model's Q
   * - L2
     - 1 to 110 GHz
     - 64.52 pH
     - 5.70 fF
     - 1.056 ohm
     - 3.5 % at 1 GHz
     - 17.0
   * - Ld1
     - 1 to 110 GHz
     - 90.03 pH
     - 8.80 fF
     - 1.429 ohm
     - 3.6 % at 1 GHz
     - 17.0
   * - L1
     - 1 to 110 GHz
     - 104.21 pH
     - 12.27 fF
     - 1.594 ohm
     - 4.8 % at 1 GHz
     - 17.8
   * - Ld2
     - 1 to 100 GHz
     - 157.92 pH
     - 13.99 fF
     - 2.276 ohm
     - 11.0 % at 110 GHz
     - 25.6
   * - Lb
     - 1 to 100 GHz
     - 130.12 pH
     - 14.24 fF
     - 1.900 ohm
     - 9.7 % at 110 GHz
     - 18.7
   * - Lsh
     - 1 to 100 GHz
     - 163.00 pH
     - 14.48 fF
     - 2.323 ohm
     - 12.8 % at 110 GHz
     - 25.5
   * - Le
     - 1 to 110 GHz
     - 29.73 pH
     - 4.43, 4.44 fF
     - 0.494 ohm
     - 3.5 % at 1 GHz
     - 30.5

The error is the largest of the four admittance entries' misses over the
largest entry at a point. The redrawn Lb, Lsh and Ld2 resonate above
100 GHz, so their fits stop there and miss by 9.7 to 12.8 % at 110 GHz,
where the K row still judges them; the larger parts they replace missed by
21 to 159 %.

Every row on the drawn parts
----------------------------

Every row of signoff/ judges the drawn parts through their bench models,
which carry the specification's Q of 15 at 40 GHz with the solved L and pin
capacitances. Every pair of parts couples by its solved figure at its
floor-plan place, with the closed form for the ten far pairs, and the
filter is sized by derive.tcl on the drawn L1 and L2. The table gives each
row's worst figure on the extracted core and bias with their routes (the
macro row on the extracted macro), in the CI run of revision 64492c9 and in
the CI run of revision 58e853d. The code_step and upper_mode rows came with
this revision, so their figures on 64492c9 are read from that circuit's own
runs: the code step from the search bench's code tables of the CI run of
revision caa12b2, whose circuit is that of 64492c9, and the upper mode from
the sparam bench on revision d2156f0, of the same circuit. The table holds
the bench models only; `make inductor-parts` runs the same rows on the
parts' own loss (doc/inductor_parts.txt, revision 2ebf19d), where every
row of the specification passes and code_step and upper_mode miss as
here.

.. list-table::
   :header-rows: 1
   :widths: 40 12 24 24

   * - Row
     - Limit
     - Revision 64492c9
     - This revision
   * - S21 at the trimmed centre (s21_centre)
     - >= 12 dB
     - 15.71 dB (slow_hot)
     - 16.09 dB (slow_hot)
   * - Gain in transient, every corner (function)
     - >= 12 dB
     - 15.68 dB (slow_hot)
     - 16.04 dB (slow_hot)
   * - Noise figure at 40 GHz (noise_figure)
     - <= 6 dB
     - 5.486 dB (slow_hot)
     - 5.477 dB (slow_hot)
   * - S11, 39 to 41 GHz (s11)
     - <= -8 dB
     - -11.22 dB (slow_hot)
     - -11.28 dB (slow_hot)
   * - S11, every mismatch sample (s11_mismatch)
     - <= -8 dB
     - -9.586 dB (slow_hot 1)
     - -11.43 dB (slow_hot 3)
   * - Trimmed centre from 40 GHz (trim_centre)
     - <= 0.6 GHz
     - 0.4321 GHz (typ)
     - 0.2499 GHz (typ)
   * - Same, every mismatch sample (trim_centre_mismatch)
     - <= 0.6 GHz
     - 0.5826 GHz (typ 7)
     - 0.3807 GHz (typ 8)
   * - Rejection at 64 GHz (rejection)
     - >= 25 dB
     - 43.63 dB (slow_cold)
     - 45.74 dB (slow_cold)
   * - Rollett K (stability_k)
     - > 1
     - 9.738 (fast_cold)
     - 54.19 (fast_cold)
   * - abs(Delta) (stability_delta)
     - < 1
     - 0.9346 (fast_cold)
     - 0.9346 (fast_cold)
   * - Detector response (detector_response)
     - >= 6.3 mV
     - 8.558 mV (slow_hot)
     - 9.275 mV (slow_hot)
   * - Model against the transistors (model_s21)
     - <= 1 dB
     - 0.1790 dB (slow_hot)
     - 0.2406 dB (fast_cold)
   * - The model's own S11 (model_s11)
     - <= -8 dB
     - -11.11 dB (slow_hot)
     - -11.11 dB (slow_hot)
   * - Largest code step (trim_step)
     - <= 0.5 GHz
     - 0.4319 GHz (fast_cold)
     - 0.4550 GHz (fast_cold)
   * - Peak change per GHz of code step (code_step)
     - <= 0.2 dB/GHz
     - 1.51 dB/GHz (slow_cold), from the code tables
     - 0.6094 dB/GHz (slow_cold)
   * - Upper mode under the main peak (upper_mode)
     - >= 3 dB
     - 0.69 dB (slow_hot), sparam data
     - 2.187 dB (slow_hot)
   * - S21 of the whole macro (macro_s21_centre)
     - >= 12 dB
     - 15.98 dB (slow_hot)
     - 16.15 dB (slow_hot)
   * - Mid-code centre, untrimmed, at typ
     - reported
     - 39.57 GHz
     - 39.75 GHz
   * - Picked code at typ, slow_cold, slow_hot, fast_cold
     - 2 to 13
     - 8, 3, 3, 11
     - 8, 4, 4, 13

The bank's bits now lose alike, so no carry lifts the peak over its
neighbours. Four of the ten typ samples still lie over the 0.3 GHz that we
aim the trimmed centre at (signoff/pending, trim_centre_aim). Stage 2 is
tuned into the band by 10 fF at c4, which lets derive.tcl size the filter
on the drawn resonator and takes the chain's upper mode further under the
main peak, though short of the upper_mode row's 3 dB. The same tuning takes
away the rise of stage 2's gain that cancelled the filter's own tilt, so
the peak now rises evenly by 0.15 to 0.25 dB a code and the code_step row
is missed. Both rows stay open with three recorded attempts each
(signoff/attempts, signoff/pending). K rises at fast_cold because Ld2's
pairs couple about twenty times less over the plane than the closed form
had them.

Floor plan with the drawn inductors
-----------------------------------

`make floorplan` places the parts in the macro's frame around the core's
outline and the inductor terminals that the redrawn core will have
(layout/floorplan.txt), draws each part's IND marker, lead and the vss plane
around it, and checks the plan (doc/floorplan.txt). It is a plan drawn by
script, not the macro's layout, and its core blocks cannot hold the cells
as drawn. Drawn again around the cells, the plan leaves the resonator one
free side between the two banks, and L1 and L2 cannot both land there as
kit PCells (Design failures, "The parts cannot be placed on the bank as
drawn"), so the parts stay outside the macro.

.. image:: floorplan.png
   :alt: The macro's floor plan: core and bias outlines, the seven parts on their terminals with their markers, and the in_m link between Lb and Lsh

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Check
     - Rule
     - Plan
   * - pins
     - each pin, or its lead's end, on its own terminal
     - pass
   * - markers
     - no two IND markers overlap or touch (the kit's LVS merges them)
     - pass
   * - clearances
     - plane between markers: 65 um Ld2 to Lsh, 55 um Ld2 to Lb, 25 um
       for Ld1 with Lb and for Ld2 with Ld1, 20 um for the rest
     - pass, tightest 20.24 um (L2 to Le)
   * - blocks
     - no marker on a block, 20 um of plane beyond each marker
     - pass, least 20.49 um (Ld2)
   * - path
     - Q2's collector to Q3's base at code 0 within 40 pH
     - 36.76 pH (27.02 of the core's routes, 9.75 planned)
   * - area
     - the macro within 0.40 mm^2
     - 564.6 by 699.6 um, 0.3950 mm^2
   * - coupling
     - each pair's coupling, solved where its closed form exceeds a tenth
       of its tolerance, at most a third of what it tolerates
       (circuits/inductor_coupling_tolerance.txt)
     - pass, nearest L2 with Le, 0.00312 against 0.00333 (Inductor
       coupling)

L2 sits on m1 and m2 with no lead, because its 63 pH cannot afford one. L1,
Ld1 and Lb sit at the end of their paired leads, so that the leads'
inductance is in the parts and off the filter's path. Lb and Lsh each land
on their own in_m terminal, joined by a TopMetal1 link of 160 by 6 um (52.9
pH and 1.52 ohm at 40 GHz) that is a route of the route table and on which
the match must be centred, and the rf_in feed from the pad to the input DC
block is a TopMetal2 route of 385 by 16 um (114 pH). The Neumann integral of
the placed turns in free space gives every pair's coupling at 0.0034 or less
in magnitude, the largest L1 with L2 (-0.0033), L2 with Le (+0.0031) and Lb
with Le (-0.0029); Ld2 against Lb is -0.0005. Solved over the plane, L1 with
L2 couples by -0.0013 and Ld2 with Lb by -0.000018. The redrawn Lb and Lsh
are smaller than the parts the plan was drawn for, so their markers keep the
same pin places with more plane around them. The record comes from `make
floorplan`, which every `make test` runs again on the parts of this table,
and `make inductor-couplings` writes every pair's coupling from it into
circuits/inductor_couplings.txt, which the sparam and macro benches read.

Inductor coupling
-----------------

Inductors placed side by side couple, and a mutual term between the output
tank and the input match closes a loop around both stages. Every pair's
coupling at its floor-plan place enters the sparam and macro benches as a K
element between the two parts' inductors (circuits/inductor_couplings.txt):
the coupling solved together with the vss plane at their places, for each
pair whose closed form exceeds a tenth of what it tolerates, and for the
others the closed form of the two loops at the worse of its two signs,
chosen by running each pair alone at either sign in the sparam bench at
fast_cold (circuits/inductor_coupling_signs.txt, revision 90432ef). The
sparam bench's K with all 21 in place is in the table of rows on the drawn
parts.

`make inductor-coupling` finds how much coupling each pair tolerates on top
of the others. It couples one pair at a step and runs the sparam bench
through signoff at every corner. A step passes when rejection, K and
abs(Delta) hold at every code in both detector states, every code step
still lowers the centre by at most 0.5 GHz, and no code's centre moves by
more than 0.3 GHz from the run with the table's couplings. Every pair is
run at 0.01 of either sign. A pair and sign that fails 0.01 then steps down
through 0.003, 0.001 and 0.0003 at the corners where it failed and stops at
the first step that passes. The script writes each pair's tolerance, the
smaller of its two signs', to circuits/inductor_coupling_tolerance.txt,
which the floor plan reads. On revision c73a349, whose circuit is that of
2ebf19d, 36 of the 42 pair and sign ladders held 0.01
(doc/inductor_coupling.txt). The other six are these:

.. list-table::
   :header-rows: 1
   :widths: 12 8 12 68

   * - Pair
     - Sign
     - Tolerated
     - What fails at the next step up
   * - Ld2, Lb
     - k > 0
     - 0.003
     - 0.01: K falls to -0.28 at fast_cold, and code 15 moves by 0.36,
       0.32 and 0.74 GHz at typ, slow_cold and fast_cold
   * - Ld2, Lb
     - k < 0
     - 0.003
     - 0.01: K falls to 0.015 at fast_cold, and code 15 moves by 0.42,
       0.37 and 0.83 GHz at typ, slow_cold and fast_cold
   * - Ld2, Lsh
     - k > 0
     - 0.003
     - 0.01: K falls to -0.20 at fast_cold, where the passband of code 15
       jumps by 7.5 GHz and code 10 lies 6.0 GHz above code 9
   * - Ld2, Lsh
     - k < 0
     - 0.001
     - 0.003: K falls to 0.95 at fast_cold
   * - Ld1, Ld2
     - k > 0
     - 0.003
     - 0.01: code 15 moves by 0.36 GHz at fast_cold, with K at 26.7
   * - Ld1, Ld2
     - k < 0
     - 0.003
     - 0.01: code 15 moves by 0.30 GHz at fast_cold, with K at 33.6

The failures are of two kinds. Ld2 is the output tank and Lb and Lsh are
the input match, so a mutual term between them closes a loop around both
stages, and K falls at fast_cold, where the gain is highest. Ld1 with Ld2
closes a loop around the second stage only, which stays stable but pulls
the tank that sets the filter's source and moves the code map, most at
code 15 and fast_cold. Against the ladder of revision 4b5161e, L1 with Lsh
and Lb with Ld1 now hold 0.01 (0.003 before), Lb with Ld2 holds 0.003 at
both signs (0.001 at k > 0 before), and Ld1 with Ld2 holds 0.003 at k > 0
as well (0.01 before). The descents ran at the corners where 0.01 failed,
and the run took 50 steps, 1410 s of wall time and 7933 s of CPU, seven
steps at a time on one core each with nothing else running.

The floor plan's coupling check (Floor plan with the drawn inductors)
holds each pair's coupling at its placed distance to a third of what the
pair tolerates: the solved coupling at 40 GHz for each pair whose closed
form exceeds a tenth of its tolerance, the closed form for the others. It
passes (doc/floorplan.txt, and the floor plan's table above). With L1 with
Lsh at 0.01 its closed form no longer exceeds a tenth of its tolerance, so
the benches take the closed form
(-0.00058) in place of the solved -0.000052, and its group solve is no
longer recorded.

Mirror loop
-----------

The mirror is a loop. The master (xqm, 100 uA in a 2 kohm emitter rppd)
sits with its collector on iref. An npn13G2 pair (xqa, xqb, about 47 uA a
side) compares the collector with a tap at 94 % of vbm and drives the gate of
the output PMOS (xmp), which feeds vbm from vdd. vbm holds several pF of
stage decoupling behind the isolation resistors and a 0.4 mA pull-down, so
it is the loop's slow node. 1.2 pF with 1 kohm from the PMOS gate to iref
makes iref a virtual ground, so the loop hardly sees the output resistance of
the reference that feeds it. The loop gain is measured with a Tian probe at
the PMOS gate, with the whole macro loading the mirror, in both detector
states. The reference source's output resistance is taken as built (the
bench's PMOS twin, 176 to 255 kohm), ten times it and a tenth of it, by a
conductance from iref to a source at the pin's own operating voltage, which
carries no current at the operating point.

.. list-table::
   :header-rows: 1
   :widths: 16 18 22 22 22

   * - Corner
     - Crossover
     - Phase margin, source as built
     - Ten times its resistance
     - A tenth of it
   * - typ
     - 93 MHz
     - 79.3 degrees
     - 79.4 degrees
     - 78.5 degrees
   * - slow_cold
     - 98 MHz
     - 87.1 degrees
     - 87.2 degrees
     - 86.1 degrees
   * - slow_hot
     - 73 MHz
     - 82.5 degrees
     - 82.6 degrees
     - 81.4 degrees
   * - fast_cold
     - 127 MHz
     - 79.8 degrees
     - 79.9 degrees
     - 79.1 degrees

The figures are with the detector off, and the detector state moves them by
0.2 degrees or less. The sweep stops at 10 GHz, where the loop gain is under
-48 dB, because the RF chain behind the probe resonates near 45 GHz at
fast_cold. A 10 uA step of the reference, up and down, moves the stage
currents by 0.71 to 0.74 mA (stage 1) and 0.89 to 0.97 mA (stage 2), with at
most 1.3 % overshoot, and settles into 2 % in 11.7 to 12.0 ns at slow_cold
and 8.0 to 8.1 ns at fast_cold, the same in both directions and both
detector states. The old beta-helper mirror settled within 1 ns, and the
four cases that still ask that are listed misses of the tests; the tester
waits 60 ns between det_en and the tone.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 18 18 16

   * - Corner
     - iref pin
     - vdd less iref
     - Stage 1
     - Stage 2
     - Detector sinks, on
   * - typ
     - 0.932 V
     - 0.868 V
     - 5.645 mA
     - 6.931 mA
     - 0.413 mA
   * - slow_cold
     - 1.013 V
     - 0.698 V
     - 5.954 mA
     - 7.311 mA
     - 0.406 mA
   * - slow_hot
     - 0.909 V
     - 0.801 V
     - 5.452 mA
     - 6.402 mA
     - 0.407 mA
   * - fast_cold
     - 0.965 V
     - 0.926 V
     - 5.925 mA
     - 7.553 mA
     - 0.415 mA

The loop, step and operating-point figures above come from tests/bias.test
in the tests of the CI run of revision 7affb71, which simulates the schematic
of the core and the bias with the bench's supply and reference. Every stage
current lies within 8.6 % of its budget (5.5 and 7.0 mA), and with the
supplies and the reference ramped from zero the macro reaches this operating
point at every corner, so no dead state holds the mirror.

At typ the macro draws 13.37 mA with the detector off (the power bench's
24.07 mW at 1.8 V in the same CI run, extracted core): 13.27 mA at its vdd
pin and the 0.10 mA of reference at iref. Of the pin's current, 5.65 mA
flows in stage 1, 6.93 mA in stage 2, 0.43 mA in the output PMOS (the
pull-down and the base currents), 0.09 mA in the pair and 0.17 mA in the
cascode bias. The split comes from an operating point of the schematic at
typ on revision 7affb71, outside the tests, with zero-volt sources in a copy
of the bias. The bench's supply gives 13.47 mA in all, since the
reference's own diode branch draws another 0.10 mA from it.

The bias's lv MOS devices see the most on the output PMOS: in the idle
state 0.86 V from source to drain (fast_cold) and 0.77 V from source to gate
(slow_cold). During the power bench's 10 ns supply ramp it sees up to
1.51 V from source to drain for a few ns (slow_cold), which lies over the
1.32 V that an sg13_lv device is held to, so the row stands as missed in
signoff/pending (device_stress); with a 200 ns ramp it sees at most 1.05 V
at any corner. These come from transients of the power bench's circuit on
the schematic with the PMOS's nodes saved, run outside the tests on revision
7affb71.

Planted faults
--------------

Each planted fault is a patch in tests/faults that `signoff run` applies to
a copy of the project, and each must fail the row it names. The figures
come from the fault runs of the CI run of revision 7affb71, and those of the
last two rows from that of revision 95a0a8b.

.. list-table::
   :header-rows: 1
   :widths: 22 34 16 28

   * - Fault
     - Slip
     - Caught by
     - Figure with the fault
   * - msb_gate_vss
     - bank 2's MSB trim line on vss, in the schematic and the layout
     - not caught by trim_centre (listed in signoff/pending)
     - trimmed centre 0.01 to 0.22 GHz from 40 GHz, so the row still passes
   * - msb_gate_vss_map
     - the same patch
     - trim_monotonic
     - code 8 lands 0.24 to 0.28 GHz above code 7 at every corner
   * - emitter_bypass_open
     - stage 1's emitter bypass left out, in the schematic and the layout
     - s11
     - -6.32 dB (slow_hot) to -2.61 dB (fast_cold), every corner
   * - emitter_bypass_open_model
     - the same patch
     - model_s11
     - -8.36 dB at slow_hot, -3.00 dB at fast_cold, three corners failing
   * - model_no_degeneration
     - Le left out of the model's parameter extraction
     - model_s21
     - 3.7 to 8.7 dB from the transistors
   * - detector_base_strap
     - one follower half's base strap on the replica's base track
     - lvs (signoff/bitra_core.toml)
     - layout and schematic differ
   * - lsb_first
     - the serial register shifts in at the top, so a write lands LSB first
     - logic_bench
     - 6201 failures
   * - compensation_open
     - the mirror's Cc left out, in the schematic and the layout
     - bias_overshoot (signoff/bitra_bias.toml)
     - 254.6 to 5034.6 % at every corner, because the loop oscillates
       (CI run of revision 95a0a8b)
   * - crossed_trim_lines
     - trim[0] and trim[1] crossed between the controller and the core
     - lvs (signoff/bitra_macro.toml)
     - bank 1's switches and capacitors on each other's lines (CI run of
       revision 95a0a8b)

The trimmed-code rows cannot see msb_gate_vss, because they read only the
picked code, and the codes below 8, bank 1's MSB and the spare codes still
leave a healthy code near 40 GHz at every corner. With the emitter bypass
left out, S21 at the trimmed centre falls by only 2.5 to 5.0 dB (18.62 dB at
typ, 13.63 dB at slow_hot), so no gain row fails, while S11 rises by 6.2 to
14.6 dB and the noise figure reaches 6.85 dB at slow_hot (the search bench
in that fault run).

Trim procedure
--------------

The tester trims each part once, in test mode. The register is volatile,
so the kept code must be written again after every reset.

1. Reset the part, raise test_mode and apply a -30 dBm tone at 40 GHz to
   rf_in from 50 ohm, with rf_out loaded by 50 ohm. The tone's level at
   rf_in may be 1 dB off.
2. For each code from 0 to 15, write the code with det_req set, wait for the
   detector to settle and read det_p - det_n.
3. Keep the code with the largest reading. Write it with det_req clear and
   lower test_mode.

.. list-table::
   :header-rows: 1
   :widths: 28 18 54

   * - Quantity
     - Value
     - Reason
   * - Tie band
     - 0.1 mV
     - the resolution of the production DC reading (three counts of a 16-bit
       converter on a 2 V range)
   * - Tone level at rf_in
     - -30 dBm, within 1 dB
     - a production source's level at the probe tip
   * - Detector minimum response
     - 5 mV
     - the kept code's reading less the reading before the tone; a part below
       it has a dead or open detector and is rejected. The detector is
       square-law at these levels, so a tone 1 dB low reads 0.79 of the
       response at -30 dBm, and the design gives at least 6.3 mV at
       -30 dBm at every corner (the project's row detector_response)
   * - Detector settling time
     - 60 ns
     - from the end of the write to the reading. The follower, replica and
       sinks warm up with a time constant of about 11 ns after det_en rises,
       and the MSB gates discharge through their feeds with a time constant
       of 1.6 to 2.4 ns
   * - Reading
     - 1 ns or longer
     - the testbench averages 40 periods of the tone from 1.5 ns after it
       starts; a production reading averages far longer

Neighbouring codes can read the same, because 40 GHz may lie midway between
two centres. A neighbour that reads within the tie band of the largest
reading is a tie, and the tester may keep either code. The design therefore
requires that a tied neighbour's code meets every trimmed-code row too (S21
at its centre, NF, S11 from 39 to 41 GHz and its centre within 0.6 GHz of
40 GHz). The tester bench confirms each pick in transient on the whole
circuit with the controller in the loop: the pick against both neighbours,
each lead settled to a tenth of the band between the halves of the reading,
and, where a lead lies within the time step's reach of an edge of the tie
band, the lead resolved to a tenth of the band by running the pick and that
neighbour again at half the step.

Every code step moves the centre down. At typ the centres run from
42.78 GHz at code 0 to 37.76 GHz at code 15, and over the corners the
smallest step is 0.22 to 0.23 GHz (from code 13 to code 14) and the largest
0.43 to 0.46 GHz (from code 0 to code 1), the same in both detector states
(search bench in the CI run of revision 76b131e, extracted core with its
routes). The sparam bench measures every code's centre, and the rows
trim_monotonic and trim_step hold the smallest step at 0 GHz or more and the
largest at 0.5 GHz or less at every corner.

Serial write
~~~~~~~~~~~~

The register holds det_req and trim[3:0]. A write clocks five bits into a
shift register while cfg_en is high, MSB first (det_req, then trim[3] down to
trim[0]). cfg_data and cfg_en are sampled on the rising edge of clk, and the
register takes the new word on the first rising edge with cfg_en low. A write
of fewer than five bits is discarded, so that a reset or a glitch in the
middle of a write cannot leave a mixed code, and a longer one keeps the last
five bits clocked. While a write is under way the old word comes out on cfg_out,
MSB first, one bit a clock. det_en follows det_req only while test_mode is
high.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Quantity
     - Value
     - Note
   * - Clock
     - up to 100 MHz
     - a write takes six clocks, 60 ns at 100 MHz
   * - Input changes
     - 0.5 to 2 ns after a rising edge of clk
     - the input delays of the flow's constraints
   * - Outputs settled
     - 8 ns after a rising edge of clk
     - the output delay of the flow's constraints, with a 10 fF load
   * - After reset
     - code 8, detector off
     - trim = 1000, det_req = 0

Curves
------

Each curve is drawn by a make target from its own run on the extracted core
with its routes at the typical corner, and the caption names the run.

.. figure:: s21_codes.png

   S21 from 1 to 110 GHz at every code, detector off (`make plots`, sparam
   bench at typ, extracted core with routes).

.. figure:: noise_figure.png

   Noise figure from 35 to 45 GHz at the trimmed code (`make plots`,
   noise_curve bench at typ, extracted core with routes).

.. figure:: detector_codes.png

   Detector reading against code for a -30 dBm tone at 40 GHz, read 60 ns
   after each write (`make plots`, detector_curve bench at typ, extracted
   core with routes).

.. figure:: bitra_core_layout.png

   The drawn core (`make layout-png`).

.. figure:: bitra_bias_layout.png

   The drawn bias (`make bias-png`).

.. figure:: bitra_ctrl_layout.png

   The controller's block with its drivers and pins after the stock
   OpenROAD flow (`make flow-png`).

Behavioural model
-----------------

model/bitra.va is a Verilog-A model of the amplifier for system simulation,
compiled by OpenVAF (`make model`). It has the pins rf_in, rf_out and
t3 to t0, where the trim code is applied as vdig logic levels. It holds the
match, the two stages (base admittance, transconductance with its excess
phase, tanh compression of the collector current, shot and thermal noise), the two tanks and the resonator with its
Cp banks, all as ddt elements on charges and fluxes. The model bench derives
every element value at each corner from AC runs of the extracted core with
its routes, split at its pins, and writes the model card into its run folder (the .model line
of model_sweep.sp). The elements are exact at the trimmed centre and drift
from the transistors away from it, so the model serves the band around
40 GHz and the two-tone tests. Its rejection at 64 GHz and its far-out S21
are only indicative, and the sparam bench gives those figures on the
transistors.

Each stage's tanh limit comes from a DC sweep of that stage at the corner.
The model bench steps the stage's base feed by up to 40 mV about the
operating point, fits the collector current against the base-emitter voltage
with a quintic, and sets the limit where a tanh has the same third-order
intercept in collector current as the fitted curve. An ideal exponential
would give 1.41 times the bias current. The fit gives 2.32 times (13.1 mA) in
stage 1 and 2.24 times (15.5 mA) in stage 2 at typ, because the devices' own
emitter and base resistances linearize them. The model bench also prints the
model's own worst S11 from 39 to 41 GHz at the trimmed code, which the row
model_s11 holds to -8 dB, so a slip in the match shows in the model as well
as in the transistors.

The transistors' linearity is compared with the model's once per revision by
`make two-tone`, which CI never runs. It makes the trim pick, then runs the
whole circuit in transient on the extracted core with its routes at typ, on
the model's own tones (100 MHz apart on either side of the trimmed centre,
20 ns of settling, a 10 ns window) at -40, -35 and -30 dBm a tone. The -40 dBm
level runs again at half the 0.5 ps step, and the products moved by 0.03 dB.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Input IIP3 at typ, code 8, tones at 40.0 and 40.1 GHz
     - -40 dBm
     - -35 dBm
     - -30 dBm
   * - Transistors, each level (extracted core with routes)
     - -10.39 dBm
     - -10.46 dBm
     - -10.60 dBm
   * - Model, limits from the DC sweeps
     - -9.93 dBm
     -
     -

The transistors' third-order products rise with a slope of 3.02 over the
three levels and the tones with 0.98, and the lines meet at an input IIP3 of
-10.98 dBm (OIP3 +10.55 dBm). The run took 1452 s of ngspice CPU and 699 s of
wall time on three cores, beside other runs. The model's figure at -40 dBm is
0.46 dB above the transistors' at the same level and 1.05 dB above the
fitted intercept. With the limits at the bias currents, on an earlier
circuit, the model was 4.8 dB below the transistors, which is why the
limits come from the DC sweeps. The transistor figures come from the
`make two-tone` run on revision 12fe84c, and the model's from the model bench
in the CI run of revision 7affb71 (12fe84c differs from it in the curve
pictures only).

Over the corners the model's input IIP3 at -40 dBm is -12.69 dBm (fast_cold)
to -8.59 dBm (slow_hot) in the CI run, so the -12 dBm stretch row of the
specification is missed at fast_cold only. The transistors' two-tone was
run at typ only.
