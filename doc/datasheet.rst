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
(30 pH) they show about 36 - j65 ohm at 40 GHz, and two external parts bring
that to 50 ohm: Lsh (500 pH) from in_m, behind the input DC block, to the
decoupled mirror node vb1, and Lb (240 pH) in series to Q1's base. Lsh also
carries Q1's base current from the mirror, so the base feed has no drop
outside the mirror loop. The match is of low Q and centred on 40 GHz,
because the kit's HBT area mismatch moves Q1's input capacitance, and
39 to 41 GHz stays under -8 dB on every mismatch sample. Its collector tank
(Ld1, 85 pH) is loaded by R1 (470 ohm rppd), which sets the filter's source
resistance. Stage 2 is a second cascode at 7 mA with R2 (295 ohm) as the
filter's load, and its tank (Ld2, 170 pH) peaks near 54 GHz at typ. A 78 fF
series capacitor taps the 50 ohm load up across that tank. Q4's base
decoupling sits behind a 100 ohm base stopper, which keeps the output's real
part positive up to 110 GHz against the inductance of the base lines. Both
stages hang on one HBT mirror fed with 100 uA at iref. Its beta helper drives
vbm, and a 0.45 mA rppd pull-down lets it sink as well as source, so a
falling iref step settles as fast as a rising one. A 6 fF capacitor on iref
keeps the helper's loop below the HBTs' excess phase (see Mirror loop).

The filter is sized by scripts/derive.tcl on the exact network of "Miniaturized
Resonator and Bandpass Filter for Silicon-Based Monolithic Microwave and
Millimeter-Wave Integrated Circuits" (Section II). C2 (75 fF) with L1 and L2
fixes the zero, and the banks set the passband through Cp. A larger Cp also
couples the filter more strongly, so on its own the code with the largest S21
at 40 GHz would drift towards the most coupled end of the range. We run the
banks near coupling saturation (a 33 fF fixed part beside units of 9.6 to 11.2 fF)
and tune both tanks above the band, so that their tilt lifts the centred
code, which keeps the tester's pick on the code centred nearest 40 GHz at
every corner.

Each bank branch has a unit group on both sides of an sg13_lv_nmos switch
whose nodes are held at vss by rhigh, so an open branch puts less than one
unit on the resonator port. The switch gates are fed from the controller's
buffers through their own 2 kohm feeds with decoupling, which keeps RF off
the trim lines. The detector is an emitter follower tapped off rf_out beside
a matched replica, and the tester reads det_p - det_n. It runs only while
test_mode is high and the register's det_req bit is set.

The drawn core (bitra_core) holds the stages, the filter capacitors and
switches, and the detector. The inductors are lumped outside it, with a Q of
15 at 40 GHz, and each inductor pin of the core sits on the device terminal
it serves, so the values below count everything from the pins outwards. The
bias is a schematic block beside it.

The core's RF routes are short microstrips on TopMetal1 over a Metal1 plane,
with the filter along the bottom, each stage over its bank's feed and the
detector over the output match. Their inductance and resistance are counted
in every RF figure: at code 0 the filter's path from Q2's collector to Q3's
base holds 27.1 pH and 1.05 ohm of route, and at typ the routes move the
mid-code centre of the extracted core from 41.73 to 39.93 GHz. The filter is
sized with them. Each route's R is its value at 40 GHz, for the strip and
its return in the plane, and the benches insert that value at every
frequency. It therefore overstates the loss below the band and understates
it at 64 GHz, by up to the square root of 1.6 on the thick strips, and
rejection and stability keep their margins either way. Against R at DC the
loss at 40 GHz costs 0.47 dB of S21 at the trimmed centre at typ and
slow_hot, and raises NF by 0.08 dB at typ and 0.15 dB at slow_hot. These
route figures come from the search bench on the extracted core in the CI
run of revision b41244c, and on copies of that revision with R at DC or with
every route at zero length, at typ and slow_hot.

.. list-table::
   :header-rows: 1
   :widths: 10 10 8 14 26 32

   * - Inductor
     - Value
     - Q at 40 GHz
     - Self-resonance above
     - Pins of the core
     - Where the pins sit
   * - Lsh
     - 500 pH
     - 15
     - 100 GHz
     - in_m to vb1
     - Cin's bottom plate, the base return capacitor
   * - Lb
     - 240 pH
     - 15
     - 100 GHz
     - in_m to b1
     - Cin's bottom plate, Q1's base
   * - Le
     - 30 pH
     - 15
     - 100 GHz
     - e1 to e1_dc
     - Q1's emitter, the emitter bypass capacitor
   * - Ld1
     - 85 pH
     - 15
     - 400 GHz
     - c2 to vdd
     - Q2's collector
   * - L1
     - 101.5 pH
     - 15
     - 400 GHz
     - p1 to p2
     - the resonator capacitors under each bank's fixed Cp
   * - L2
     - 63.4 pH
     - 15
     - 400 GHz
     - m1 to m2
     - the bottom plates of the two C2
   * - Ld2
     - 170 pH
     - 15
     - 100 GHz
     - c4 to vdd
     - Q4's collector

Each inductor has a series resistance for a Q of 15 at 40 GHz. L1 and L2 are
sized with the filter, and the others are fixed in circuits/bitra.spice. The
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
     - analog supply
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
     - 100 uA into the pin, at 1.76 to 1.98 V
     - bias reference. The pin sits above vdd at three corners, so the
       reference must be fed from a supply that allows 2.0 V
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

The corners of verification are typ (tt, 1.8 V, 27 C), slow_cold and
slow_hot (ss with the wcs resistor, capacitor and HBT models, 1.71 V,
-40 C and 85 C) and fast_cold (ff with bcs, 1.89 V, -40 C), with vdig at
1.2, 1.08 and 1.32 V.

Results
-------

.. include:: results.rst

Each transistor figure comes from ngspice on the extracted core (capacitance
only) with the drawn routes' series L and R inserted, with the schematic
bias, the controller's kit buffers at transistor level and the lumped
inductors, at every corner and on the fixed mismatch seeds. The model's
rows compare the Verilog-A model with that circuit (model_s21) or judge the
model's own figures (model_s11 and model_iip3), with every element taken
from block runs of that circuit. The controller rows come from the RTL in Icarus and from the stock OpenROAD flow
on the controller. A stretch row is printed and gates nothing.

.. include:: operating_point.rst

Inductor self-resonance
-----------------------

Every row of the specification is judged with the lumped inductors of the
table above. A built part also carries a winding capacitance, Cw = 1 /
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
     - passes down to 400 GHz
     - 350 GHz: code 1 falls by 0.507 GHz at fast_cold
   * - Every inductor at its minimum at once (400 and 100 GHz)
     - every row passes, every pick within codes 2 to 13
     - not stepped further

With every part at its minimum the worst figures are S21 at the trimmed
centre 15.59 dB, NF 5.73 dB and S11 -12.22 dB at slow_hot (-10.27 dB on a
slow_hot mismatch sample), the trimmed centre 0.47 GHz from 40 GHz at
slow_cold (0.48 GHz on a typ sample), rejection 45.4 dB, K 129.6 and
abs(Delta) 0.922. The mid-code centre falls by 0.31 to 0.41 GHz against
ideal parts, and the largest fall of any code is 0.44 GHz (code 1 at
fast_cold), which derive.tcl's allowance holds. The filter's parts need the
highest self-resonance: at 400 GHz L1 and Ld1 may carry 1.6 and 1.9 fF
across their pins, and L2 2.5 fF. No part was drawn here to show what a
single-turn part of that value reaches, and that stands as an open item in
signoff/pending.

The sweep ran 17 steps in 1071 s of wall time and 5848 s of CPU time on six
cores, on the circuit of revision 531de4b (it ran on the working tree just
before that commit, with the same circuit files), and its summary is in
build/srf/summary.txt.

Mirror loop
-----------

The master (xqm) and the beta helper (xqh) form a local loop: the helper's
base sits on iref, the master's collector, and its emitter drives vbm, which
holds about 7.7 pF of stage decoupling behind the isolation resistors. The
helper's emitter pull-down is a 0.45 mA rppd, so vbm is pulled down nearly
as hard as the helper pulls it up, and a 6 fF capacitor on iref sets the
loop's crossover. The loop gain is measured with a Tian probe in the helper's
base, with the whole macro loading the mirror, in both detector states (the
detector state moves the figures by under 0.2 degrees).

.. list-table::
   :header-rows: 1
   :widths: 22 20 20 20 18

   * - Corner
     - Crossover
     - Gain at 1 kHz
     - Phase margin
     - Sink current
   * - typ
     - 2.22 GHz
     - 51.7 dB
     - 58.1 degrees
     - 0.45 mA
   * - slow_cold
     - 2.07 GHz
     - 52.0 dB
     - 57.6 degrees
     - 0.45 mA
   * - slow_hot
     - 1.62 GHz
     - 42.2 dB
     - 63.4 degrees
     - 0.40 mA
   * - fast_cold
     - 3.21 GHz
     - 62.5 dB
     - 55.0 degrees
     - 0.53 mA

A 10 uA step of iref, up and down, overshoots by 11 to 16 % and settles to
2 % in 0.38 to 0.49 ns at slow_cold and fast_cold, in both directions. The
figures come from tests/bias.test (bias-2.1 to 2.4 and bias-3.1 to 3.4) in
the tests of the CI run of revision 8f40afb, with the schematic bias. The
sink is part of the supply current, and its base current in the helper
lowers the stage currents by 0.3 to 1.8 % against a sink of 50 uA. At typ
the macro draws 12.91 mA from vdd with the detector off (23.24 mW in the
power bench of that CI run): 5.45 mA in stage 1, 6.70 mA in stage 2,
0.45 mA in the sink and 0.31 mA in the rest of the bias. The iref pin sits at
1.83 V at typ, 1.98 V at slow_cold, 1.76 V at slow_hot and 1.92 V at
fast_cold (schematic operating points), so the reference must be fed from a
supply that allows 2.0 V.

Planted faults
--------------

Each planted fault is a patch in tests/faults that `signoff run` applies to
a copy of the project, and each must fail the row it names. Every figure
below comes from the fault runs of the CI run of revision 8f40afb.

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
     - trimmed centre 0.13 to 0.23 GHz from 40 GHz, so the row still passes
   * - msb_gate_vss_map
     - the same patch
     - trim_monotonic
     - code 8 lands 0.25 to 0.29 GHz above code 7 at every corner
   * - emitter_bypass_open
     - stage 1's emitter bypass left out, in the schematic and the layout
     - s11
     - -6.34 dB (slow_hot) to -2.64 dB (fast_cold), every corner
   * - emitter_bypass_open_model
     - the same patch
     - model_s11
     - -8.17 dB at slow_hot, -3.00 dB at fast_cold, three corners failing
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

The trimmed-code rows cannot see msb_gate_vss, because they read only the
picked code, and the codes below 8, bank 1's MSB and the spare codes still
leave a healthy code near 40 GHz at every corner. With the emitter bypass
left out, S21 at the trimmed centre falls by only 2.5 to 5.0 dB (17.87 dB at
typ, 13.13 dB at slow_hot), so no gain row fails, while S11 rises by 6.5 to
14.5 dB and the noise figure reaches 6.89 dB at slow_hot (the search bench
in that fault run).

Trim procedure
--------------

The tester trims each part once, in test mode. The register is volatile,
so the kept code must be written again after every reset.

1. Reset the part, raise test_mode and apply a -30 dBm tone at 40 GHz to
   rf_in from 50 ohm, with rf_out loaded by 50 ohm.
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
   * - Detector minimum response
     - 5 mV
     - the kept code's reading less the reading before the tone; a part below
       it has a dead or open detector and is rejected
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
and the lead resolved to a tenth of the band by running the pick and its
nearer neighbour again at half the time step.

Every code step moves the centre down. At typ the centres run from
42.85 GHz at code 0 to 37.77 GHz at code 15, and over the corners the
smallest step is 0.20 to 0.22 GHz (from code 7 to code 8, where the MSB
takes over from the three lower bits) and the largest 0.42 to 0.45 GHz (from
code 0 to code 1), the same in both detector states. The sparam bench
measures every code's centre, and the rows trim_monotonic and trim_step hold
the smallest step at 0 GHz or more and the largest at 0.5 GHz or less at
every corner (CI run of revision 8f40afb, extracted core with its routes).

Serial write
~~~~~~~~~~~~

The register holds det_req and trim[3:0]. A write clocks five bits into a
shift register while cfg_en is high, MSB first (det_req, then trim[3] down to
trim[0]). cfg_data and cfg_en are sampled on the rising edge of clk, and the
register takes the new word on the first rising edge with cfg_en low. A write
of fewer than five bits is discarded, and a longer one keeps the last five
bits clocked. While a write is under way the old word comes out on cfg_out,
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

.. figure:: bitra_ctrl_layout.png

   The controller after the stock OpenROAD flow (`make flow-png`).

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
would give 1.41 times the bias current. The fit gives 2.36 times (12.9 mA) in
stage 1 and 2.27 times (15.2 mA) in stage 2 at typ, because the devices' own
emitter and base resistances linearize them. The model bench also prints the
model's own worst S11 from 39 to 41 GHz at the trimmed code, which the row
model_s11 holds to -8 dB, so a slip in the match shows in the model as well
as in the transistors.

The transistors' linearity is compared with the model's once per revision by
`make two-tone`, which CI never runs. It makes the trim pick, then runs the
whole circuit in transient on the extracted core with its routes at typ, on
the model's own tones (100 MHz apart on either side of the trimmed centre,
20 ns of settling, a 10 ns window) at -40, -35 and -30 dBm a tone. The -40 dBm
level runs again at half the 0.5 ps step, and the products moved by 0.04 dB.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Input IIP3 at typ, code 8, tones at 39.9 and 40.0 GHz
     - -40 dBm
     - -35 dBm
     - -30 dBm
   * - Transistors, each level (extracted core with routes)
     - -10.22 dBm
     - -10.28 dBm
     - -10.40 dBm
   * - Model, limits from the DC sweeps
     - -9.82 dBm
     -
     - -8.22 dBm
   * - Model, limits at the bias currents (before)
     - -15.51 dBm
     -
     - -15.00 dBm

The transistors' third-order products rise with a slope of 3.01 over the
three levels and the tones with 0.98, and the lines meet at an input IIP3 of
-10.74 dBm (OIP3 +10.07 dBm). The run took 539 s of ngspice CPU and 244 s of
wall time on three cores. With the limits at the bias currents the model was
4.8 dB below the transistors' intercept, which is why the limits now come
from the DC sweeps. It is now 0.9 dB above the fitted intercept and 0.4 dB
above the transistors' figure at -40 dBm. The model's products still rise
more slowly than a slope of 3 above -40 dBm, because a tanh's fifth-order
term works against its third, so its figure at -30 dBm is 2.2 dB above the
transistors'. The transistor figures come from the `make two-tone` run on
revision 8f40afb, and the model's from the model bench of the same revision.

Over the corners the model's input IIP3 at -40 dBm is -12.58 dBm (fast_cold)
to -8.74 dBm (slow_hot) in the CI run of revision 8f40afb, so the -12 dBm
stretch row of the specification is missed at fast_cold only. The
transistors' two-tone was run at typ only.
