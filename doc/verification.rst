BITRA verification
==================

Every row of the specification is judged by signoff from the figures that
the project's own benches print. `signoff run` takes one of the four
configurations in signoff/ (bitra, bitra_core, bitra_bias and
bitra_macro), runs DRC, LVS and extraction on its drawn cells, runs each
bench at every corner and mismatch sample that its rows ask for, and
applies the planted faults to copies of the project. The datasheet gives
the figures. Here we describe how each is obtained, which runs stand
behind the records, and what is not run.

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 12 14 44 30

   * - Bench
     - Configuration
     - What it runs
     - Rows
   * - search
     - bitra
     - AC over the 16 codes with the detector on for the pick, then S21,
       S11 and .noise at the picked code with the detector off
     - s21_centre, noise_figure, s11, trim_centre, untrimmed_centre, their
       mismatch rows and code_step
   * - tester
     - bitra
     - the search, then the production trim in transient on the whole
       circuit with the controller in the loop, reading the detector at the
       pick and its neighbours
     - function, trim_confirm and its mismatch row, detector_response
   * - sparam
     - bitra
     - S-parameters from 1 to 110 GHz at every code in both detector states
     - rejection, stability_k, stability_delta, trim_monotonic, trim_step,
       upper_mode
   * - power
     - bitra
     - the idle supply power with the detector off, and the iref pin's
       headroom after a ramp of vdd and iref from zero
     - power, iref_headroom
   * - model
     - bitra
     - the Verilog-A model's elements from block runs of the core, then the
       model against the transistors
     - model_s21, model_iip3, model_s11
   * - logic
     - bitra
     - two Icarus testbenches of the controller's RTL
     - logic_bench, logic_reset
   * - flow
     - bitra
     - slack and violation queries on the routed controller
     - flow_violations, flow_setup, flow_hold, flow_pins
   * - core
     - bitra_core
     - S21 at the trimmed centre, the pick made with the detector on
     - core_s21_centre
   * - bias
     - bitra_bias
     - reference steps on the drawn bias
     - bias_overshoot
   * - macro
     - bitra_macro
     - S21 at every code on the extracted macro, set through its own
       register
     - macro_s21_centre

The circuit under test
----------------------

Every RF bench of signoff/bitra.toml simulates the extracted core and the
extracted bias (bitra_core and bitra_bias drawn in layout/, extracted by
signoff with capacitance only) with the core's drawn routes inserted, the
controller's kit buffers at transistor level and the drawn inductors' bench
models. The sparam bench also couples every pair of parts by its figure at
its floor-plan place (Inductor coupling in the datasheet). The core alone
(signoff/bitra_core.toml) is judged with the schematic bias, the bias alone
(signoff/bitra_bias.toml) with the schematic core, and the whole macro
(signoff/bitra_macro.toml) as one extracted cell with its own controller and
drivers. The power bench takes the extracted netlist as it is, because the
routes carry no DC drop worth counting.

Every bench gives the macro only what a chip would. benches/supply.spice
feeds the vdd pin through 100 pH (the parameter lpin) with no decoupling
outside the macro, and benches/reference.spice feeds iref from the chip's
PMOS current source on the same supply. The fixtures, the power bench and
the model's block runs use them, and the port tables and the chain test
feed their stage copies from the same reference. A run may set lpin with
`signoff sim ... --at lpin=...`.

Corners and mismatch samples
----------------------------

The four corners are those of the datasheet's Operating conditions. The
mismatch rows run on signoff's fixed seeds: trim_centre_mismatch on ten
samples at typ, trim_confirm_mismatch on five at typ, and s11_mismatch on
five at each of the four corners. A tester run is one corner or one sample,
so the tester makes nine runs in all.

Routes
------

signoff's extraction holds capacitance only, and it refuses an extraction of
its cell that holds the routes' inductors (signoff/pending,
route_inductance). The layout therefore writes a route table as it draws
(build/layout/routes.txt), one line a segment, with the net, its two ends,
the layer, length, width and height over the plane, and the devices at its
far end, each named by its model, size and terminal nets with the number
that must match. A bank bus is a ladder with one segment between
neighbouring taps, so the code dependence of the bus inductance is in the
netlist.

lib/bitra/routes.tcl turns each segment into a series L from the microstrip
closed form of Hammerstad and Jensen, "Accurate Models for Microstrip
Computer-Aided Design", on the layer stack of the kit's ITF file, and a
series R at 40 GHz. The R comes from Wheeler's incremental inductance rule
as Pucel, Masse and Hartwig apply it in "Losses in Microstrip" (the section
on conductor loss), taken on the same closed form for the strip and for its
return in the Metal1 plane. Each takes the real part of the surface
impedance of a slab of its own thickness and never less than its sheet
resistance. A drawn TopMetal1 route then has 1.5 to 3.3 times its DC
resistance, and a Metal5 bus 1.07 times.

Every RF bench (search, tester, sparam, model and core, and the curve
benches) inserts these into the extracted netlist that signoff supplies
before any deck includes it, at the 40 GHz value at every frequency. A
device count or a terminal net that differs from the table stops the bench.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Route figure
     - Value
   * - Route R on the filter's path at code 0, Q2's collector through both
       fixed Cp to Q3's base, at DC
     - 0.62 ohm
   * - Mid-code centre at typ in derive.tcl's network, with the routes
       against without
     - 39.62 GHz against 41.58 GHz, so -1.96 GHz
   * - S21 at the trimmed centre and NF, route R at 40 GHz against R at DC,
       typ
     - 21.57 against 22.05 dB, 3.25 against 3.17 dB
   * - The same at slow_hot
     - 15.71 against 16.18 dB, 5.33 against 5.18 dB
   * - Closed form against Palace, C' and L' of every layer and width in the
       table
     - within 1.4 % and 0.4 %
   * - Closed form against Magic's extraction of a 3 um TopMetal1 strip over
       a plane
     - 105.2 against 105.3 pF/m

The path's sum and its R at 40 GHz and the extracted core's shift are in
the datasheet's Design section. The DC figure comes from the search bench's
log, and the figures with the routes as drawn from the search bench, in the
CI run of revision b41244c. Those without the routes and with R at DC come
from the search bench run with `signoff sim --samples 0` on copies of that
revision whose route arithmetic gave every segment zero length, or R at DC,
at typ and slow_hot. The derive.tcl figure is from its report, and the
solver and Magic figures from tests/palace.test and tests/routes.test.

If every route were 30 % off at once, the mid-code centre would move by
about 30 % of the 1.80 GHz that the routes move it, about 0.55 GHz or one
and a half codes, which is more than the spare codes beyond derive.tcl's
window hold at the upper end. The closed form and the field solver agree to
about 1 % on the lines' cross-sections, but the via stacks and the ends of
each line are counted only as added length, and no measurement checks them.

At 40 GHz every fF of wiring on the RF nodes moves the passband as well.
After `signoff extract signoff/bitra_core.toml bitra_core`, `make
wire-report` prints the extracted capacitance of each RF net to vss and to
every other net above 1 fF.

Search and tester
-----------------

In the CI run of revision 76b131e (the circuit of 58e853d) the search
picked code 8 at typ and on all ten mismatch samples, code 4 at slow_cold
and at slow_hot and on the five samples of each, and code 13 at fast_cold
(12 or 13 on its samples), so every pick lay within codes 2 to 13. The
tester's figures below are from the same run, on the extracted core and
bias with the core's routes:

.. list-table::
   :header-rows: 1
   :widths: 12 12 14 18 18 10 16

   * - Corner
     - Picked code
     - Reading
     - Lead over the lower neighbour
     - Lead over the upper neighbour
     - Ties
     - Half-step run
   * - typ
     - 8
     - 38.95 mV
     - 0.825 mV
     - 0.616 mV
     - 0
     - not needed
   * - slow_cold
     - 4
     - 31.63 mV
     - 1.328 mV
     - 0.511 mV
     - 0
     - not needed
   * - slow_hot
     - 4
     - 9.28 mV
     - 0.267 mV
     - 0.244 mV
     - 0
     - not needed
   * - fast_cold
     - 13
     - 114.69 mV
     - 0.282 mV
     - 1.672 mV
     - 0
     - not needed

The reading before the tone is 5 to 6 nV at each corner, so the pick's
response to the tone is its reading. Its least value, 9.28 mV at slow_hot,
clears the 6.3 mV of detector_response, and with the tone 1 dB low the
detector's square law leaves 7.4 mV there, over the tester's 5 mV minimum.

The five mismatch samples all pick code 8 and confirm it, with leads of
0.317 to 1.115 mV. Their readings before the tone, -4.38 to 6.67 mV, are the
detector's offset, and their responses to the tone 36.23 to 40.23 mV. Every
lead moved by less than 1.0 uV between the halves of its read window,
though each reading drifts by 2.8 to 10.4 uV there.

The read window is stepped at 0.077 to 0.091 ps, which leaves a lead at
most about 12 uV from its value at a finer step. On revision 7affb71,
halving the step moved the lead over code 12 at fast_cold by 9.0 uV, and
by 1.6 to 5.0 uV at the other corners. The pick and a neighbour are run
again at half the step only where their lead lies within the step's reach
of an edge of the tie band, since only there could the step change the
verdict. The reach is 0.1 mV at a 0.1 ps step and scales as the step
squared, 59 to 83 uV over these runs. There the change of the lead is the
bench's resolution, and it must stay under 10 uV, a tenth of the tie band.
None of the nine tester runs needs it. What the half-step runs cost is in
Design failures, The resolution runs cost more than the tester's readings.

Model bench
-----------

The model bench (benches/model.tcl) makes its own parameters at each
corner. It finds the trimmed code on the transistors by the tester's rule
(AC at 40 GHz with the detector on) and the trimmed centre with the
detector off. It then splits the extracted core at its pins. p1, m1, p2 and
m2 are held by sources in place of L1 and L2, c2 and c4 are shorted beside
their tanks, and each of the eight ports is driven in turn at the trimmed
centre. The admittance matrix of the two halves, the currents in the lumped
inductors and the probed stage 2 input give every element. The first bank
is read at all 16 codes, and an operating point gives the stage currents
for the shot noise. The tanh limits come from DC sweeps, as the datasheet's
Behavioural model section describes. The model then runs every code from 1
to 110 GHz, its own S11 from 39 to 41 GHz, .noise at 40 GHz and two tones
100 MHz apart at the centre, at -40 dBm each.

.. list-table::
   :header-rows: 1
   :widths: 10 8 9 9 9 8 9 10 9 9

   * - Corner
     - Trimmed code
     - Centre
     - S21, transistors
     - S21, model
     - Error
     - S11, model
     - NF at 40 GHz, transistors
     - NF, model
     - IIP3, model
   * - typ
     - 8
     - 40.01 GHz
     - 22.33 dB
     - 22.35 dB
     - 0.02 dB
     - -16.22 dB
     - 3.21 dB
     - 3.30 dB
     - -9.96 dBm
   * - slow_cold
     - 4
     - 39.98 GHz
     - 20.87 dB
     - 20.95 dB
     - 0.08 dB
     - -14.62 dB
     - 3.20 dB
     - 3.45 dB
     - -9.58 dBm
   * - slow_hot
     - 4
     - 39.91 GHz
     - 16.13 dB
     - 16.17 dB
     - 0.04 dB
     - -10.71 dB
     - 5.34 dB
     - 6.10 dB
     - -8.46 dBm
   * - fast_cold
     - 13
     - 40.01 GHz
     - 27.91 dB
     - 27.82 dB
     - 0.09 dB
     - -25.11 dB
     - 1.88 dB
     - 1.38 dB
     - -12.68 dBm

These are from the model bench in the CI run of revision 95a0a8b, on the
extracted core and bias with the core's routes. The model's S11 is its own
worst value from 39 to 41 GHz at the trimmed code. It lies within 1.9 dB of
the transistors' at typ, slow_cold and slow_hot, and 8.0 dB below it at
fast_cold (-25.11 against -17.15 dB), because the elements are exact only
at the centre.

Bias bench
----------

The bias bench (benches/bias.tcl) feeds the extracted bias from the PMOS
reference source, loads it with the schematic core and its inductors, steps
the 100 uA reference up and down by 10 uA in both detector states, and takes
the largest overshoot of either stage's current.
signoff/bitra_bias.toml also runs DRC, LVS and extraction on the drawn bias.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - bias_overshoot
     - Bench CPU
   * - typ
     - 1.655 %
     - 5.8 s
   * - slow_cold
     - 0.772 %
     - 5.5 s
   * - slow_hot
     - 0.993 %
     - 7.6 s
   * - fast_cold
     - 1.299 %
     - 6.1 s

The figures are the bias bench's in the CI run of revision 95a0a8b, on the
extracted bias.

Macro bench
-----------

The macro bench (benches/macro.tcl) takes the extracted macro with the
core's route table renamed onto the macro's nets, the drawn inductors'
bench models at its pins with every pair's coupling, vdd through 100 pH and
iref from the PMOS source. The clock is held low, so the slave latch of
every flip-flop holds its state. The bench holds the node that follows Q in
each flip-flop of the word through 1 kohm from a source at the stored level,
and the controller's other flip-flops at 0.

Two reference points (code 0 with the detector on, code 15 with it off) are
solved from scratch in one deck, and every code's operating point starts
from values composed from them: a node that moves between the two takes the
value of the reference whose bit agrees with the code. The start is held by
an element of our own (benches/start_value.va, built by `make macro`), which
pulls its node to an alterable target in the first iteration of an
operating point only. The npn13G2 nodes, which the word does not move, keep
nodesets. The codes then run in one ngspice session in pipe mode, which
parses the deck once and alters the keepers and the targets from code to
code, and every point converges directly, with no gmin stepping. The ten
dummy npn13G2 of the macro, with every terminal on vss, are left out of the
simulated netlist, because one of them alone stops direct iteration.

The bench reads S21 at 40 GHz at the 16 codes with the detector on, picks
the code as the tester does, and sweeps the picked code with the detector
off. At the operating point of every sweep (kept by `.options keepopinfo`)
it reads trim[3:0] and det_en back and stops unless they hold the word
written.

.. list-table::
   :header-rows: 1
   :widths: 14 12 14 16 14 16

   * - Corner
     - Picked code
     - Centre
     - macro_s21_centre
     - Bench CPU
     - Search bench CPU
   * - typ
     - 8
     - 39.65 GHz
     - 22.49 dB
     - 14.4 s
     - 13.6 s
   * - slow_cold
     - 4
     - 39.78 GHz
     - 20.82 dB
     - 16.4 s
     - 13.5 s
   * - slow_hot
     - 4
     - 39.72 GHz
     - 16.15 dB
     - 18.5 s
     - 24.7 s
   * - fast_cold
     - 12
     - 39.95 GHz
     - 28.34 dB
     - 14.9 s
     - 11.3 s

The figures are the macro bench's in the CI run of revision 76b131e, and
the search bench's CPU is that of the same run (its sweep and its noise
run, user time). The macro bench is within the search's CPU at slow_hot and
over it at the other three corners, where its two reference points are
solved from scratch (signoff/pending, macro_bench_time). At typ and
slow_hot the one session prints the same figures as the earlier bench,
which parsed the deck for every code.

Logic bench
-----------

rtl/bitra_ctrl.sv holds the register. The logic bench (benches/logic.tcl)
runs two Icarus testbenches in benches/logic:

.. list-table::
   :header-rows: 1
   :widths: 22 52 26

   * - Testbench
     - Content
     - Figure
   * - bitra_ctrl_tb.sv
     - every word with det_req 0 and 1, read-back on cfg_out, test_mode low
       and high, writes of 0 to 12 bits, back-to-back writes, reset in the
       middle of a write, 300 random writes (seed 1), all against the
       reference model bitra_ctrl_ref.sv
     - failures, with the number of checks in the log
   * - bitra_ctrl_reset_tb.sv
     - eight power-ups from unknown state and inputs, with the clock
       running, stopped or floating
     - unknown_outputs (X or Z bits after reset); wrong known bits count as
       failures

In the CI run of revision 95a0a8b the bench made 12,090 checks with no
failure, and the reset test took 2,461 samples of the six output bits with
no unknown bit.

Flow bench
----------

`tclsh flow/flow.tcl FOLDER` runs ORFS from synthesis to the final report
and GDS with flow/config.mk and flow/constraint.sdc, and `make flow` runs it
once, early in `make all`, into build/flow. The flow bench (benches/flow.tcl)
never starts the flow. It fails when a flow source is newer than that run,
then opens the run's routed database once for each Liberty corner in its
own folder, reads the committed SDC and the flow's extracted SPEF, and
writes the worst setup and hold slack and the antenna count to
slack_slow.log and slack_fast.log. One corner is loaded a session, so no
figure mixes the two. The violation count adds the detailed router's final
count (its log and its report must agree) and the nets that check_antennas
flags on the final layout. Besides the violations and slack, the bench
counts the pins that are off their edge, off Metal4, out of order, closer
than 5 um or deeper than 2 um (flow_pins).

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Setting
     - Value
     - Reason
   * - Clock
     - 10 ns on clk, uncertainty 0.2 ns for setup and 0.05 ns for hold
     - the controller runs at 100 MHz
   * - Corners
     - slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, both repaired
       by the flow
     -
   * - Derate
     - 0.95 early and 1.05 late on cells and nets, in the SDC
     -
   * - Inputs
     - 2.0 ns late and 0.5 ns early after clk, driven by sg13g2_buf_4
     -
   * - Outputs
     - 2.0 ns late and 0.0 ns early, 10 fF load
     - the load is a buffer input and its route
   * - rst_n
     - timed like the other inputs
     - the host releases it on a clk edge, so recovery and removal are
       checked
   * - Hold margin
     - 0.1 ns
     - the flow repairs hold on estimated parasitics

In the CI run of revision 95a0a8b the router and check_antennas each found
no violation, and no pin was out of place. The flow took 117 s of wall time
and 135 s of CPU on two threads in that run's build, and the bench's two
slack sessions a few seconds more. `make macro-netlist` writes
circuits/bitra_macro.spice from the flow's final Verilog and DEF, and `make
check-macro-netlist`, part of `make all`, fails when the committed file
differs.

Macro checks
------------

`signoff run signoff/bitra_macro.toml` judges the whole macro: DRC, LVS,
extraction and the LEF, and macro_s21_centre from the macro bench.
scripts/lef_pins.tcl reads the LEF back as the last step of `make macro` and
fails if a logic pin is off Metal4 and Metal5, lacks DIRECTION or USE, or
reaches more than 3 um into the macro (each is 1.46 um deep).
`signoff run signoff/bitra_core.toml --only drc,lvs,pex` checks the drawn
core alone while it is being drawn.

The macro holds no drawn inductor yet. Once it does, signoff's lvs runs the
kit's KLayout deck, which extracts each inductor2 as a device, and its pex
needs an extraction of the project's own with the parts' model in the
configuration's `[spice] include`, because Magic sees a turn as a wire.
scripts/own_extraction.tcl writes that extraction: layout/own_extraction.py
copies the GDS once without the parts and once with only each part's two
pins, Magic extracts the second copy with each part as a black box to find
the net under each pin, `signoff extract` gives the rest, and each part is
written as the kit's inductor2 with its PCell's sizes, whose model the tool
writes from circuits/inductor_parts.spice. tests/own_extraction.test (25
tests, 3 s of CPU) holds the pin order, pins on no metal or on one net, a
missing or unplaced part cell, garbled inputs and each part's own R in
ngspice. On a scratch cell with L2 and Ld1 and on a scratch copy of the
macro with L2 on two pads, signoff passed drc, lvs and pex on it, and
failed lvs with a part's pin moved to vss. A strip such as Le is refused,
because the deck extracts nothing from it.

Planted faults
--------------

Each planted fault is a patch in tests/faults that `signoff run` applies to
a copy of the project, and each must fail the row it names. The datasheet's
Planted faults section lists every fault with the row that catches it and
its figure. Every fault but one is caught. msb_gate_vss, aimed at
trim_centre, is not, because every trimmed-code row reads only the picked
code and a healthy code still lies near 40 GHz. It stands in signoff/pending
with its reason, which CI prints, and the same patch is caught in the code
map as msb_gate_vss_map.

compensation_open leaves Cc out of the schematic and the layout of the
bias, where a Metal5 plate keeps iref reaching its pin. The loop then
oscillates near 200 MHz, so its figures only say that the step response is
far out of bounds. Leaving out Ccas (1.67 % at typ) or Cbm (0.83 %) on the
schematic moved the overshoot too little for a fault that the row could
catch, so neither is planted.

Drawn inductors
---------------

`make test` first builds the seven drawn inductor cells (`make
inductor-cells`), each checked by the kit's KLayout DRC without the density
rules, which belong to the chip, so every CI run checks the DRC of all
seven. Le is a straight TopMetal2 strip
over the vss plane, which the route table will count. Every RF bench of
signoff/ places the parts' bench models, each in its holder subcircuit of
circuits/bitra.spice with the vss plane on its sub pin.

Field solves
~~~~~~~~~~~~

`make inductors-em` (scripts/inductor_em.tcl, `EM_CORES` at a time) solves
each part with Palace's driven solver as a two-port from its pins. It writes
circuits/inductor_solves/NAME.s2p, each with its mesh, substrate and CPU
time in its header, and doc/inductor_em.txt with every part's figures
against its target and any failure. `--split N` runs a solve's frequencies
over N jobs and merges them. Every pair whose closed-form coupling exceeds a
tenth of what it tolerates is also solved together at its places in the
floor plan, on a coarser mesh at 1 and 40 GHz (`make inductor-groups`),
into circuits/inductor_groups (the four-port and each part's own two-port
with the other's pins open). scripts/inductor_em.py builds the mesh in gmsh
from the part's drawn polygons:

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Item
     - How it is modelled
   * - Stack
     - heights, thicknesses and permittivities of the kit's ITF (the typical
       interconnect stack), read by lib/bitra/routes.tcl, with the thin
       layers under Metal1 as one slab of their series permittivity
   * - Substrate
     - silicon of permittivity 11.9, with PEC below it and at its sides as
       the substrate's contacts
   * - Ground
     - a Metal1 plane (PEC) beyond the part's IND marker only, 40 um out to
       the domain's walls
   * - Metal
     - TopMetal2, TopMetal1 and TopVia2 blocks removed from the mesh, their
       faces a surface of finite conductivity (the ITF's sheet resistance),
       half the metal's thickness on each face, so that a strip has its DC
       resistance at low frequency and its skin loss at 40 GHz
   * - Ports
     - a 2 um gap from each pin to a grounded bar beyond it, 50 ohm lumped
       ports in the gaps
   * - Mesh
     - 4 um on the metal's faces, 2.5 um at its edges, growing by 0.35 of
       the distance, order 2. A part that is its own mirror image is solved
       as its half twice (mirror plane PMC and PEC)
   * - Solver
     - MUMPS on the whole complex system, because the default multigrid
       stalls on the lossy substrate. The driver reads Palace's log and
       fails a solve unless every frequency's GMRES converged (the error
       estimate's PCG, cut to ten iterations, warns at every frequency and
       does not touch the fields)

A face of the mesh at the plane's height is PEC only where it lies outside
every marker's outline. After each recorded solve the driver reads the mesh
back (`inductor_em.py window`) and fails the part if a PEC triangle above
the silicon lies inside its marker. The first record had tested the height
alone and solved every part over a solid plane (Design failures, Every part
was solved over a solid plane).

tests/inductor_em.test holds the solver by a known answer that sees the
window. A single turn of 150 um outside (w = 8 um, d = 134 um) is solved at
1 GHz on one coarse mesh (about 6,800 tetrahedra) and compared with the
closed form of a circular loop of the same area, L = mu0 R (ln(8R/a) - 2)
with a = 0.2235 (w + t). The vss plane beyond the marker carries the turn's
image currents and lowers its L, and the coarse mesh moves it a few percent,
which sets the band (the closed form's figure and the band are in the
datasheet's Drawn inductors section). The solve lands at 287.2 pH. The same
turn solved by a copy of the solver patched with
tests/faults/closed_window.patch, a deliberate test bug that closes the
window again, lands at 195.9 pH, and the test shows it failing, as it shows
the read-back finding PEC inside that copy's marker. The two solves run side
by side and take about 48 and 32 s of CPU (the CI run of revision 16a14f2).
The tests also hold the four-port arithmetic of a group (two coupled coils
give back their k and its sign), one coarse solve of L2 at 40 GHz against
its record (about 3,400 tetrahedra, 16 s of CPU in the CI run of revision
16a14f2), and the stack and mirror arithmetic.

`make inductor-em-check` checks the setup further and records
doc/inductor_em_check.txt: a straight TopMetal2 strip over the plane
against the microstrip closed form, and on L2 a refined mesh and the whole
part against its mirrored half. Its figures are in the datasheet's Drawn
inductors section.

Models
~~~~~~

lib/bitra/inductor.tcl reads each solve with port 1 on the first node of
the part's instance in circuits/bitra.spice and both ports on vss, and takes
the part's figures at 40 GHz: Cp = Im(Y11 + Y12)/w, Cn = Im(Y22 + Y12)/w,
L_eff = Im(-1/Y12)/w, and Q from 1/Y11 with port 2 grounded. The
self-resonance is where Im(Y11) first rises through zero.

Each model is a pi fitted to the solve over its points from 1 to 110 GHz,
the band of the K row, that lie below the part's self-resonance. The pi
holds L, each pin's capacitance to vss and a capacitance across the pins
only where the fit gives a positive one. A part whose series branch turns
capacitive below its self-resonance gets no model and stays lumped. The
bench model's series R for a Q of 15 is less than w L / 15 where the pin
capacitance lifts the apparent L. Each model file states every part's fit
and its worst error in the two-port admittances over the band.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Command
     - What it does
   * - `make inductor-models`
     - writes both model files from the solves (scripts/inductor_models.tcl),
       bitra_part_NAME p n sub
   * - `make check-inductor-models`
     - regenerates them into build/ and compares them with the committed
       files
   * - `make inductor-parts`
     - the search, sparam, tester and model benches of signoff/bitra.toml
       and the macro bench of signoff/bitra_macro.toml at every corner and
       sample of their rows, on a copy with the parts' own-loss models in
       place of their bench models, summary in doc/inductor_parts.txt
   * - `make inductor-couplings`
     - every pair's closed-form coupling at its floor-plan place, with the
       worse sign of circuits/inductor_coupling_signs.txt, into
       circuits/inductor_couplings.txt, which the sparam and macro benches
       read
   * - `make inductor-coupling-signs`
     - each pair alone at either sign in the sparam bench at fast_cold, the
       sign record
   * - `make inductor-coupling`
     - the coupling ladder on the drawn parts' models, summary in
       doc/inductor_coupling.txt and each pair's tolerance in
       circuits/inductor_coupling_tolerance.txt

tests/inductor.test regenerates the models from the committed solves and
compares them with the committed files, so a stale model fails CI. The test
solves in tests/cases/inductors are written from known pi networks by
make_solves.tcl beside them. The what-if runs (`make inductor-parts`, `make
inductor-coupling-signs`, `make inductor-coupling` and `make inductor-srf`)
share their snapshot, drift check, report reading and signoff runs through
lib/bitra/whatif.tcl.

The last run of `make inductor-parts` (doc/inductor_parts.txt, on revision
2ebf19d) put every part's own-loss model in place of its bench model at
once. Every row of the specification passes there, trim_centre_mismatch
with 0.447 GHz on typ sample 8 (0.651 GHz on revision 40dd573), and the
project's rows code_step and upper_mode miss as they do on the bench models,
so the run ends with status 1. It took 1768 s of wall time and 8587 s of CPU
with -j 3, beside the coupling ladder.

Coupling ladder
~~~~~~~~~~~~~~~

`make inductor-coupling` couples one pair at a step over the others'
closed-form couplings and runs the sparam bench through signoff at every
corner. Its rule, its last full run and the six pair and sign ladders that
hold less than 0.01 are in the datasheet's Inductor coupling section.

Self-resonance sweep
~~~~~~~~~~~~~~~~~~~~

`make inductor-srf` (scripts/inductor_srf.tcl) copies the project for each
step, gives every bitra_ind instance in the copy the winding capacitance of
its class's self-resonance at once, and runs `signoff run` on
benches/srf.toml, a configuration of the search and sparam benches alone,
at every corner and mismatch sample. It reads each row's verdict and worst
figure from signoff's report and the picks and every code's centre from the
search logs. The match and the output tank (Lb, Lsh, Le, Ld2) step down
first, then L1, L2 and Ld1. The rule and the last sweep's figures are in the
datasheet's Inductor self-resonance section. That sweep, on revision
f17e637, had Ld1 at 87 pH and Ld2 at 182 pH on the tank supply nodes. The
circuit of revision 531de4b had needed 400 GHz for the filter's class.

Floor plan
~~~~~~~~~~

`make floorplan`, which every `make test` runs, draws and checks the
macro's floor plan with its parts (doc/floorplan.txt, doc/floorplan.png).
Its checks and figures are in the datasheet's Floor plan with the drawn
inductors section. tests/floorplan.test shows each check failing on a case
written for it, and holds the Neumann integral to Maxwell's formula for
coaxial loops.

Two-tone run
------------

`make two-tone` (benches/two_tone.tcl) runs the model bench's tones on the
transistors: the whole circuit on the extracted core with its routes, at
typ and the trimmed code, at -40, -35 and -30 dBm a tone, with the -40 dBm
level again at half the step. It is run at typ only. Its last run, on
revision 12fe84c, is given with the model's figure in the datasheet's
Behavioural model section.

Curves
------

The datasheet's curves are drawn by `make plots`. Each curve is one
`signoff sim` run at typ on the extracted core with its routes through
benches/curves.toml, a configuration outside signoff/ that includes
signoff/bitra.toml and adds the curve benches, and scripts/plot_curves.py
draws it from that run's folder under build/curves. The plotter reads the
corner and the netlist from the run folder and refuses a run that did not
simulate the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 34 42 24

   * - Curve
     - Run
     - Run time
   * - S21 from 1 to 110 GHz at every code, detector off
     - sparam, its own sweep in 0.5 GHz steps
     - 60 s
   * - NF from 35 to 45 GHz at the trimmed code, detector off
     - noise_curve, the search's pick, then .noise in 0.25 GHz steps
     - 36 s
   * - det_p - det_n at every code, with the tone and before it
     - detector_curve, the tester's transient at each of the 16 codes,
       three at a time
     - 950 s, about 16 minutes (2163 s of ngspice CPU)
   * - the drawn core
     - `make layout-png`
     - 4 s

The run times are from the `make plots` run on revision 12fe84c, beside
`make two-tone` on the same machine. At typ the curves show:

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Picked code
     - 8
   * - S21 at 40 GHz, code 8
     - 22.26 dB
   * - Centre and peak S21 of code 8
     - 40.01 GHz, 22.26 dB
   * - NF at 35, 40 and 45 GHz, code 8
     - 6.42, 3.20 and 4.04 dB
   * - Detector reading, codes 0 to 15
     - 7.73 mV at code 0, 38.64 mV at code 8, 29.07 mV at code 15
   * - Detector reading with no tone
     - about 5 nV at every code

The S21 curves show a second, lower hump near 46 GHz, about 2 dB below the
main peak, and the centre of every code is its main peak.

After a whole `signoff run` of the configurations, `make datasheet-tables
SIGNOFF_RUN="..."` rewrites the datasheet's tables of rows and of the
operating point from build/signoff with scripts/results_table.py, naming the
run as given.

CI record
---------

`bash .ci/run` checks the tools, builds everything with `make all` (the
controller's flow first, then the core, the bias and the macro), then runs
`make test` and all four sign-off configurations side by side, each into a
log of its own. It prints the build's time, the tester's CPU at slow_cold,
the macro bench's CPU at each corner, the open items and the whole time.
The nine tester runs take most of CI's time.

The README gives the last run's time and the tester's CPU at slow_cold (the
CI run of revision 76b131e on a clean clone with 8 cores and an empty HOME).
In that run the build took 129 s (201 s in the run of revision 58e853d),
the tests gave 1039 passed and 4 failed, the four listed misses, and every
figure of the four configurations was that of the run of revision 58e853d,
whose circuit it shares. The macro bench's CPU at each corner is in the
macro bench's table above.

Tests
-----

`make test` runs every tcltest file in tests/ through tests/all.tcl. Inputs
written for the tests are in tests/cases, and the planted faults in
tests/faults.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Test
     - What it holds
   * - measure, code_steps, upper_mode
     - the measurement package, with the tester's step reach and the
       code-step and upper-mode figures
   * - bench
     - the ngspice runner
   * - model
     - the model's element extraction and its compression fit
   * - derive, filter_forms, filter_network, pick_rule
     - the filter sizing, its closed forms, exact network and tester's rule
   * - chain
     - stage 1, the filter and stage 2 against the centres that derive.tcl
       predicts, at every corner
   * - wire_loads
     - the wire-load reader
   * - routes, palace
     - the route arithmetic, its loss at 40 GHz and its insertion, the
       closed form against Magic's extraction of one strip and against the
       Palace field solver
   * - make
     - the README's two commands on a fresh copy of the tree
   * - bias
     - the bias headroom, the iref pin's headroom and the stage currents at
       the four corners, the reference steps in both directions, the
       mirror's loop gain at the four corners with three reference
       resistances and its start-up from a supply ramp
   * - loop, intermod
     - the loop-gain and intercept arithmetic
   * - ctrl
     - the controller in Icarus and in ngspice behind the kit's buffers
   * - logic, flow
     - the logic and flow readers
   * - register
     - the macro bench's register word
   * - srf
     - the self-resonance sweep's stepping and readers
   * - results
     - the datasheet's table generator
   * - inductor
     - the drawn inductors' solve reader and bench models against their
       solves, and the what-if runs
   * - inductor_em
     - the stack, mirror and group arithmetic of the field solves, the
       solver's known answer over the open window with its closed-window
       patch and mesh read-back, and one coarse Palace solve of L2
   * - floorplan
     - each check of the floor plan
   * - lef_pins, pins, macro_netlist
     - the LEF reader, the blocks' pin reader and the macro's schematic
       writer
   * - plot_curves
     - the table reader of the curve plotter, each Python unittest case of
       tests/plot_curves_test.py run one by one

Listed misses
~~~~~~~~~~~~~

Four tests are listed misses in tests/known_misses.txt, bias-2.7 to 2.10.
They hold the regulated mirror's stage currents to the 1 ns settling that
the beta-helper mirror met, and the regulated loop, which crosses over at 73
to 128 MHz, settles into 2 % of a reference step in 8 to 12 ns. bias-2.1 to
2.4 hold the same steps within 30 ns, half of the tester's wait between
det_en and the tone, and under 20 % overshoot, and pass with at most 1.3 %.

What is not run in CI
---------------------

CI runs `make all`, `make test` and the four sign-off configurations, and
nothing else. The following targets are run by hand, and where one of them
has a record, the record names the run that made it: `make supply-sweep`
(the search and sparam benches with the pin's inductance stepped from 100 to
500 pH, in the datasheet's Operating conditions), `make two-tone`, `make
plots`, `make datasheet-tables`, `make inductor-srf`, `make inductors-em`,
`make inductor-groups`, `make inductor-em-check`, `make inductor-parts`,
`make inductor-coupling-signs`, `make inductor-coupling`, `make wire-report`
and `make detector`, the detector's own testbench at typ.

Sources
-------

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Folder
     - Content
   * - circuits/
     - one block a file, in hand-written SPICE. filter_values.spice is
       written by scripts/derive.tcl, bitra_macro.spice by
       scripts/macro_netlist.tcl, and inductor_parts.spice, the drawn
       inductors' bench models, by scripts/inductor_models.tcl from the
       field solves in inductor_solves/
   * - rtl/
     - bitra_ctrl.sv, the trim controller, bitra_ctrl_block.sv, the
       controller behind its drivers as the flow hardens it, and the
       d_cosim wrapper
   * - flow/
     - the controller's ORFS configuration, its SDC, the flow's hooks and
       run script, and the slack query
   * - model/
     - bitra.va, the Verilog-A model
   * - scripts/
     - derive.tcl, which sizes the filter on the exact network,
       wire_loads.tcl, which reads the filter's wiring from the extracted
       core, palace_line.py, which solves one route's cross-section in
       Palace for the tests, inductor_srf.tcl, the self-resonance sweep,
       inductor_em.tcl and inductor_em.py, which solve the drawn inductors
       in Palace, inductor_models.tcl, inductor_parts.tcl and
       inductor_coupling.tcl, which model them and run the benches on them,
       plot_curves.py, results_table.py, macro_netlist.tcl and lef_pins.tcl
   * - benches/
     - the signoff benches, the logic testbenches, the curve benches and
       their configuration, the self-resonance sweep's configuration, the
       port-table run for derive.tcl and the detector's own testbench
   * - lib/bitra/
     - Tcl packages: measurement arithmetic, bench helpers, controller
       stimulus, nodal solver, route arithmetic and insertion, the macro's
       register word, the filter's closed forms, exact network and tester's
       rule that derive.tcl sizes with, the drawn inductors' solve reader
       and models, and the what-if copies that the inductor runs share
   * - tests/
     - the tcltest files, their inputs in tests/cases and the planted faults
       in tests/faults
   * - layout/
     - the Magic Tcl of the drawn core (one file a block, which also writes
       the route table), of the drawn bias and of the macro's assembly, the
       KLayout steps for the npn13G2 cells, the resistor layers, the
       pictures, the blocks' pins and the merge of the macro's parts, and
       the drawn inductors' PCell table with the scripts that draw them and
       read them into Magic
   * - signoff/
     - the four configurations, their locked limits (copied unchanged) and
       the open items
   * - doc/
     - the datasheet with its tables and curves, this document, the design
       review, the design failures met, the layout pictures, and the records
       of the inductor solves, of the benches on the drawn parts and of the
       coupling ladder
