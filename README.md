# BITRA

BITRA is a 40 GHz receive amplifier hard macro in IHP SG13G2 for a dual-band
radio chip. Two npn13G2 cascodes sit around a trimmable interstage filter, the
lumped equivalent of a broadside-coupled split-ring resonator (BCSRR) with
series Cp banks. The resonator puts a transmission zero near 64 GHz, where the
co-located 60 GHz radio transmits, and the 4-bit Cp banks move the passband
without moving the zero. A production tester trims the passband in test mode:
it applies a -30 dBm tone at 40 GHz, steps the code, and keeps the code with
the largest detector output, confirmed against both neighbours. A small
controller holds the code and the test-mode state.

```
               Lb   (shunt-series match)            Cp bank    BCSRR     Cp bank
rf_in ──||──┬──LLL── Q1/Q2 cascode ── Ld1 ──┬──[ Cp ]──┬ C1 ┬ L1 ┬ C1 ┬──[ Cp ]──┬── Q3/Q4 cascode ── Ld2 ──┬──||── rf_out
           Lsh            │ Le          R1 (rppd)      │    └C2─L2─C2┘    │   R2 (rppd)                        │
           vb1            vss                          rhigh bias on switch nodes                   detector + replica
                    Ld1, R1 ── vtank1 ══ 4 pF, 10 ohm from vdd        Ld2 ── vtank2 ══ 3 pF, 10 ohm from vdd
iref ── bias (regulated HBT mirror on rppd) ── vb1, vb2, vcas, vdet                                            ── det_p, det_n
clk, rst_n, test_mode, cfg_en, cfg_data ── bitra_ctrl (sg13g2 cells, vdig) ── trim[3:0], det_en ── cfg_out
```

The hard macro, bitra_macro, is 322.10 by 493.05 um. Its RF and supply pins
are on TopMetal2 at the edges and its logic pins on Metal4 at the bottom
edge, and the external inductors land on pads in place over the core.

```
        vss vdd      iref                 det_p          det_n      (TopMetal2, top edge)
      ┌──────────────────────────────────────────────────────────────┐
      │      bitra_bias (regulated mirror)                           │
      │      vb1, vss, vcas, vdd, vdet, vb2 straight down            │
      │ ─── vss, vcas, vdd rails ─────────────────────────────────── │
vss   │                                                              │ vss
rf_in ┤ bitra_core: stage 1, filter banks, stage 2, detector         ├ rf_out
vss   │ (pads for Le, Ld1, L1, L2, Ld2, vtank1, vtank2 in place)     │ vss
      │ ─── vss rail ─────────────────────────────────────────────── │
      │   trim[3:0], det_en up on Metal4 and Metal5                  │
      │   bitra_ctrl_block (routed, with its drivers)  vdig decap    │
      └──────────────────────────────────────────────────────────────┘
        clk rst_n test_mode cfg_en cfg_data cfg_out (Metal4)  vdig (TopMetal2)
```

## Results

The datasheet (doc/datasheet.rst) holds the design, the ports, the operating
conditions, the trim procedure, every row of the specification with its
typical and worst figure, the inductors' self-resonance and the curves. Its
tables are written by scripts/results_table.py from the figures of a signoff
run. The figures here and there are from the CI run of revision 58e853d
(`bash .ci/run` on a clean clone, empty HOME, 8 cores). Every RF figure of
signoff/bitra.toml comes from the extracted core and the extracted bias
(bitra_core and bitra_bias drawn in layout/, extracted by signoff with
capacitance only) with the core's drawn routes' series L and R at 40 GHz
inserted, the controller's kit buffers and the drawn inductors' bench models
(every pair coupled at its floor-plan place), at the four corners of signoff/bitra.limits.toml and on the fixed mismatch seeds, with
vdd fed through 100 pH at its pin and iref from a PMOS source on the same
supply. The supply power and the iref headroom come from the extracted core
and bias as they are, since the routes carry no DC drop worth counting. The
core alone (signoff/bitra_core.toml) is judged with the schematic bias, the
bias alone (signoff/bitra_bias.toml) with the schematic core, and the whole
macro (signoff/bitra_macro.toml) as one extracted cell with its own
controller and drivers.

| Row | Limit | Worst figure | Where | Status, from |
|---|---|---|---|---|
| Gain at the picked code, whole circuit in transient (function_typ) | >= 12 dB | 22.32 dB | typ | met, extracted core and bias with routes |
| Same, every corner (function) | >= 12 dB | 16.04 dB | slow_hot | met, extracted core and bias with routes |
| S21 at the trimmed centre | >= 12 dB | 16.09 dB | slow_hot | met, extracted core and bias with routes |
| Same, core alone (core_s21_centre, signoff/bitra_core.toml) | >= 12 dB | 16.09 dB | slow_hot | met, extracted core with routes, schematic bias |
| Same, whole macro (macro_s21_centre, signoff/bitra_macro.toml) | >= 12 dB | 16.15 dB | slow_hot | met, extracted macro with the core's routes |
| Noise figure at 40 GHz, from .noise | <= 6 dB (stretch 5) | 5.48 dB | slow_hot | met, stretch missed, extracted core and bias with routes |
| S11, 39 to 41 GHz | <= -8 dB | -11.28 dB | slow_hot | met, extracted core and bias with routes |
| Same, 5 mismatch samples at every corner (s11_mismatch) | <= -8 dB | -11.43 dB | slow_hot sample 3 | met, extracted core and bias with routes |
| Rejection at 64 GHz, every code, detector off and on | >= 25 dB | 45.74 dB | slow_cold | met, extracted core and bias with routes |
| Rollett K, 1 to 110 GHz, every code, both detector states | > 1 | 54.19 | fast_cold | met, extracted core and bias with routes |
| abs(Delta), 1 to 110 GHz, every code, both detector states | < 1 | 0.935 | fast_cold | met, extracted core and bias with routes |
| Trimmed centre from 40 GHz | <= 0.6 GHz | 0.25 GHz | typ | met, extracted core and bias with routes |
| Same, 10 mismatch samples | <= 0.6 GHz | 0.38 GHz | typ sample 8 | met, extracted core and bias with routes |
| Detector confirms the pick (trim_confirm) | 1 | 1 | every corner | met, extracted core and bias with routes |
| Same, 5 mismatch samples | 1 | 1 | every sample | met, extracted core and bias with routes |
| Untrimmed centre at code 8 (reported) |  | 38.45 to 41.25 GHz | slow_hot, fast_cold | reported, extracted core and bias with routes |
| Smallest fall of the centre from one code to the next, both detector states (trim_monotonic, the project's row) | >= 0 GHz | 0.223 GHz | fast_cold | met, extracted core and bias with routes |
| Largest fall of the centre from one code to the next, both detector states (trim_step, the project's row) | <= 0.5 GHz | 0.455 GHz | fast_cold | met, extracted core and bias with routes |
| Peak change per GHz of centre step between neighbouring codes 1 to 14, both detector states (code_step, the project's row) | <= 0.2 dB/GHz | 0.61 dB/GHz | slow_cold | missed, open in signoff/pending, extracted core and bias with routes |
| Main peak less the highest other maximum of S21 from 30 to 60 GHz, every code, both detector states (upper_mode, the project's row) | >= 3 dB | 2.19 dB | slow_hot | missed, open in signoff/pending, extracted core and bias with routes |
| vdd less the iref pin's voltage, after a ramp from zero (iref_headroom, the project's row) | >= 0.3 V | 0.697 V | slow_cold | met, extracted core and bias |
| The pick's response to the -30 dBm tone (detector_response, the project's row) | >= 6.3 mV | 9.28 mV | slow_hot | met, extracted core and bias with routes |
| Overshoot of the stage currents on a 10 uA reference step (bias_overshoot, signoff/bitra_bias.toml) | <= 20 % | 1.73 % | typ | met, extracted bias, schematic stages |
| Supply power, detector off | <= 30 mW | 24.07 mW | typ | met, extracted core and bias |
| Model against the transistors, S21 at the trimmed centre (model_s21) | <= 1 dB | 0.24 dB | fast_cold | met, model against extracted core and bias with routes |
| The model's own S11, 39 to 41 GHz (model_s11, the project's row) | <= -8 dB | -11.11 dB | slow_hot | met, model |
| IIP3 on the model, two tones at the trimmed centre (model_iip3, stretch) | >= -12 dBm | -12.42 dBm | fast_cold | missed (stretch), model |
| Logic bench failures (logic_bench) | 0 | 0 | one run | met, RTL |
| Unknown outputs after reset (logic_reset) | 0 | 0 | one run | met, RTL |
| Flow violations (flow_violations) | 0 | 0 | one run | met, routed controller |
| Worst setup slack, slow and fast, 5 % derate (flow_setup) | >= 0 ns | 5.402 ns | slow | met, routed controller |
| Worst hold slack, slow and fast, 5 % derate (flow_hold) | >= 0 ns | 0.150 ns | fast | met, routed controller |
| Controller pins off their edge, layer or order, or closer than 5 um (flow_pins, the project's row) | 0 | 0 | one run | met, routed controller |

The noise figure stretch row is missed at slow_hot, where the figure in the
table above lies 0.48 dB over its 5 dB (5.49 dB on revision 64492c9, the
datasheet's table of rows on the drawn parts). No circuit change was made
for a stretch row.

The search picks code 8 at typ and on all ten mismatch samples, code 4 at
slow_cold and at slow_hot (and on the five samples of each) and code 13 at
fast_cold (and on its samples), so every pick lies within codes 2 to 13.
The tester's readings on the extracted core and bias with the core's routes:

| Corner | Picked code | Reading | Lead over the lower neighbour | Lead over the upper neighbour | Ties | Half-step run |
|---|---|---|---|---|---|---|
| typ | 8 | 38.59 mV | 2.151 mV | 0.462 mV | 0 | not needed |
| slow_cold | 4 | 32.41 mV | 1.683 mV | 0.795 mV | 0 | not needed |
| slow_hot | 4 | 9.41 mV | 0.386 mV | 0.349 mV | 0 | not needed |
| fast_cold | 13 | 108.96 mV | 1.239 mV | 1.391 mV | 0 | not needed |

The reading before the tone is 5 to 6 nV at each corner, so the pick's
response to the tone is its reading, and its least value, 9.41 mV at
slow_hot, clears the 6.3 mV of the project's row detector_response: with
the tone 1 dB low the detector's square law leaves 7.5 mV there, over the
tester's 5 mV minimum. The five mismatch samples all pick code 8 and
confirm it, with leads of 0.087 to 2.22 mV. On sample 4 code 9 reads
0.087 mV below the pick, inside the 0.1 mV tie band, and code 9 meets every
trimmed-code row there (S21 at its centre 21.92 dB, centre 0.25 GHz from
40 GHz, S11 -17.96 dB, NF 3.31 dB), so either code is a good trim. Every
lead moved by less than 0.9 uV between the halves of its read window,
though each reading drifts by 3 to 11 uV there.

The window is stepped at 0.077 to 0.091 ps, which leaves a lead at most
about 12 uV from its value at a finer step: on revision 7affb71 halving the
step moved the lead over code 12 at fast_cold by 9.0 uV, and by 1.6 to
5.0 uV at the other corners. The pick and a neighbour are run again at half
the step only where their lead lies within the step's reach of an edge of
the tie band, since only there could the step change the verdict. The reach
is 0.1 mV at a 0.1 ps step and scales as the step squared, 59 to 82 uV over
these runs. There the change of the lead is the bench's resolution, and it
must stay under 10 uV, a tenth of the tie band. Of the nine tester runs
mismatch samples 3 and 4 need it, both for code 9, whose leads of 0.107 and
0.087 mV moved by 4.4 uV each. With the tester held to two cores and run
one after the other on one machine, the tester at slow_cold took 1003.2 s
of CPU on revision 7affb71 and 405.8 s with the half-step run kept only
where it decides (0.40 of it), and a second pair gave 1137.4 s and 501.8 s
(0.44), on the schematic bias of revision a241f28, with every reading and
lead unchanged, since the full-step decks were the same. On the extracted
bias of revision fd7530b the tester at slow_cold took 498.1 s in the same
way, 0.50 and 0.44 of the two figures of revision 7affb71.
The stage currents at code 8 are 5.45 to 5.95 mA in stage 1 and 6.40 to
7.55 mA in stage 2 over the corners.

Every planted fault but one is caught: msb_gate_vss_map by trim_monotonic,
emitter_bypass_open by s11, emitter_bypass_open_model by model_s11,
model_no_degeneration by model_s21, lsb_first by logic_bench, and the layout
fault of signoff/bitra_core.toml by lvs. The entry msb_gate_vss, the same
patch as msb_gate_vss_map aimed at trim_centre, is not caught, because every
trimmed-code row reads only the picked code and a healthy code still lies
near 40 GHz. It stands in signoff/pending with its reason, which CI prints.
The datasheet's Planted faults section gives each fault's figures.

## Trim procedure

The trim procedure, with the tie band and its reason, the tone's level
tolerance, the detector's minimum response and settling time and the serial
write, is in the datasheet's Trim procedure section.

## Supply and reference

Every bench gives the macro only what a chip would. benches/supply.spice
feeds the vdd pin through 100 pH (the parameter lpin) with no decoupling
outside the macro, and iref from the chip's PMOS current source on the same
supply, benches/reference.spice (an ideal 100 uA into a diode-connected
sg13_lv_pmos of 20 um by 1 um and its twin on iref). The fixtures, the power
bench and the model's block runs use them, and the port tables and the chain
test feed their stage copies from the same reference.

Each tank returns to a supply node of its own. Ld1 and R1 end on vtank1 and
Ld2 on vtank2, each held at RF ground by a local cap_cmim (4 and 3 pF) on its
stage's ground and fed from vdd through 10 ohm, and vdd has 1.3 pF inside the
core under the detector. Without them, 100 pH at the pin took the typ pick
to code 13 with an NF of 7.41 dB. The bias is a regulated mirror whose iref
pin sits 0.70 to 0.93 V below vdd, so the reference source stays saturated.
The power bench measures that headroom after its ramp from zero, and the
project's row iref_headroom holds it at 0.3 V or more.

`make supply-sweep` (never run by CI) runs the search and sparam benches at
every corner with the pin's inductance stepped from 100 to 500 pH
(`signoff sim ... --at lpin=...`), and a run may set lpin the same way. The
datasheet's Operating conditions give what it showed.

## Running it

The main job, the production trim at the typical corner on the extracted core
with its routes (about 3 minutes on 8 cores, its five transients side by
side, after about 20 s of drawing the core and the bias on a fresh clone):

    make tester

The hard macro, its GDS and LEF in build/macro after the controller's flow,
the core and the bias (`make all` builds it too):

    make macro

The tests (Tcl tcltest: the measurement package, the model's element
extraction, the ngspice runner, the filter sizing, the chain against the
sizing at every corner, the wire-load reader, the route arithmetic, its loss
at 40 GHz and its insertion, the closed form against Magic's extraction of one strip and
against the Palace field solver, the README's two commands on a copy of the
tree, the bias headroom, the iref pin's headroom and the stage currents at
the four corners, the reference steps in both directions, the mirror's loop
gain at the four corners with three reference resistances, its start-up
from a supply ramp, the loop-gain and intercept arithmetic, the
model's compression fit, the controller in Icarus
and in ngspice, the logic and flow readers, the self-resonance sweep's
stepping and readers, the datasheet's table generator, the drawn
inductors' solve reader and bench models against their solves, the stack,
mirror and group arithmetic of their field solves, the solver's known answer
over the open window with its closed-window patch and mesh read-back, one
coarse Palace solve of L2, each check of the floor plan, and the table reader of the curve plotter, whose Python unittest cases
tests/plot_curves.test runs one by one):

    make test

`make test` first builds the RTL, a Python venv in build/venv with Palace
and gmsh from the package registry (the palace-solver and gmsh wheels), and
the seven drawn inductor cells with the kit's DRC on each (`make
inductor-cells`), and the floor plan with its checks and picture (`make
floorplan`), about 3.5 minutes together.

Four tests are listed misses in tests/known_misses.txt, bias-2.7 to 2.10.
They hold the regulated mirror's stage currents to the 1 ns settling that
the beta-helper mirror met, and the regulated loop, which crosses over at 73
to 128 MHz, settles into 2 % of a reference step in 8 to 12 ns. bias-2.1 to
2.4 hold the same steps within 30 ns, half of the tester's wait between
det_en and the tone, and under 20 % overshoot, and pass with at most 1.3 %.

The whole check, as CI runs it, is `bash .ci/run`. It builds everything
(the controller's flow first, then the core, the bias and the macro), then
runs the tests and all four sign-off configurations side by side, and prints
the build's time, the tester's CPU at slow_cold and the macro bench's CPU at
each corner. On a clean clone of revision 58e853d with 8 cores and an
empty HOME, on an otherwise idle machine, it took 1720 s, under 30 minutes,
against 1784 s for revision 6232bd1 before it. The build took 201 s, the
tests gave 1014 passed and 4 failed (the four listed misses), and the tester
at slow_cold took 537.3 s of CPU time, against 547.0 s on 6232bd1. The
macro bench's CPU at each corner is in the macro bench's table below. The
README's two commands, in that order on a fresh clone of main at revision
4795bb6 (the circuit of 58e853d) with an empty HOME and nothing built, took
185 s (`make tester`) and 633 s (`make test`), both passing. The nine tester
runs take most of CI's time.

After a whole `signoff run` of the configurations, `make datasheet-tables
SIGNOFF_RUN="..."` rewrites the datasheet's tables (doc/results.rst and
doc/operating_point.rst) from build/signoff, naming the run as given.

The datasheet curves in doc/ are drawn by `make plots`, which CI never runs.
Its plotter needs matplotlib (`python3 -m pip install -r
scripts/requirements-plots.txt`). Each curve is one `signoff sim` run at typ
on the extracted core with its routes through benches/curves.toml, a configuration outside
signoff/ that includes signoff/bitra.toml and adds the curve benches, and
scripts/plot_curves.py draws it from that run's folder under build/curves.
The plotter reads the corner and the netlist from the run folder and refuses
a run that did not simulate the extracted core.

| Curve | Run | Run time |
|---|---|---|
| doc/s21_codes.png, S21 from 1 to 110 GHz at every code, detector off | sparam, its own sweep in 0.5 GHz steps | 60 s |
| doc/noise_figure.png, NF from 35 to 45 GHz at the trimmed code, detector off | noise_curve: the search's pick, then .noise in 0.25 GHz steps | 36 s |
| doc/detector_codes.png, det_p - det_n at every code, with the tone and before it | detector_curve: the tester's transient at each of the 16 codes, three at a time | 950 s, about 16 minutes (2163 s of ngspice CPU) |
| doc/bitra_core_layout.png | `make layout-png` | 4 s |

The run times are from the `make plots` run on revision 12fe84c, beside
`make two-tone` on the same machine. At typ the curves show:

| Figure | Value |
|---|---|
| Picked code | 8 |
| S21 at 40 GHz, code 8 | 22.26 dB |
| Centre and peak S21 of code 8 | 40.01 GHz, 22.26 dB |
| Centres of codes 0 to 15 (the search in noise_curve, 0.1 GHz steps) | 43.05 GHz falling to 37.82 GHz, 0.35 GHz a code on average, and 0.20 GHz from code 7 to 8 |
| NF at 35, 40 and 45 GHz, code 8 | 6.42, 3.20 and 4.04 dB |
| Detector reading, codes 0 to 15 | 7.73 mV at code 0, 38.64 mV at code 8, 29.07 mV at code 15 |
| Detector reading with no tone | about 5 nV at every code |

The S21 curves show a second, lower hump near 46 GHz, about 2 dB below the
main peak, and the centre of every code is its main peak.

## Model

model/bitra.va is a Verilog-A model of the amplifier for system
simulation, and `make model` compiles it with OpenVAF into
build/model/bitra.osdi. It holds the match (Lsh from in_m to vb1, Lb and
Le), the two stages, the tanks and the
resonator with its Cp banks as ddt elements, a white_noise source for each
shot and thermal noise, and tanh compression of each stage's collector
current, with the trim code on t3 to t0 as logic levels.

The model bench (benches/model.tcl) makes its own parameters at each corner.
It finds the trimmed code on the transistors by the tester's rule (AC at
40 GHz with the detector on) and the trimmed centre with the detector off.
It then splits the extracted core at its pins: p1, m1, p2 and m2 are held by
sources in place of L1 and L2, c2 and c4 are shorted beside their tanks, and
each of the eight ports is driven in turn at the trimmed centre. The
admittance matrix of the two halves, the currents in the lumped inductors
and the probed stage 2 input give every element, the first bank is read at
all 16 codes, and an operating point gives the stage currents for the shot
noise. A DC sweep of each stage's base feed gives its collector current
against its base-emitter voltage, and the tanh limit is set where a tanh has
the same third-order intercept as that curve. The model then runs every code
from 1 to 110 GHz, its own S11 from 39 to 41 GHz, .noise at 40 GHz and two
tones 100 MHz apart at the centre.

| Corner | Trimmed code | Centre | S21, transistors | S21, model | Error | S11, model | NF at 40 GHz, transistors | NF, model | IIP3, model |
|---|---|---|---|---|---|---|---|---|---|
| typ | 8 | 40.01 GHz | 22.33 dB | 22.35 dB | 0.02 dB | -16.22 dB | 3.21 dB | 3.30 dB | -9.96 dBm |
| slow_cold | 4 | 39.98 GHz | 20.87 dB | 20.95 dB | 0.08 dB | -14.62 dB | 3.20 dB | 3.45 dB | -9.58 dBm |
| slow_hot | 4 | 39.91 GHz | 16.13 dB | 16.17 dB | 0.04 dB | -10.71 dB | 5.34 dB | 6.10 dB | -8.46 dBm |
| fast_cold | 13 | 40.01 GHz | 27.91 dB | 27.82 dB | 0.09 dB | -25.11 dB | 1.88 dB | 1.38 dB | -12.68 dBm |

These are from the model bench in the CI run of revision 95a0a8b, on the
extracted core and bias with the core's routes. The IIP3 comes from tones at -40 dBm each.
The model's S11 is its own worst value from 39 to 41 GHz at the trimmed code,
held to -8 dB by the project's row model_s11. It lies within 1.9 dB of the
transistors' at typ, slow_cold and slow_hot, and 8.0 dB below it at
fast_cold (-25.11 against -17.15 dB), because the elements are exact only at
the centre. The planted slip fails the row at every corner but slow_hot,
where the model's S11 reaches -8.36 dB.

`make two-tone` (benches/two_tone.tcl, never run by CI) runs the same tones
on the transistors: the whole circuit on the extracted core with its routes,
at typ and the trimmed code, at -40, -35 and -30 dBm a tone, with the -40 dBm
level again at half the step. On revision 12fe84c it gave an input IIP3 of
-10.98 dBm from the third-order slope (slope 3.02), and -10.39 dBm by the
model bench's rule at -40 dBm, in 1452 s of ngspice CPU and 699 s of wall
time beside other runs. The model's -9.93 dBm at typ lies 0.46 dB above the
transistors at -40 dBm. On an earlier circuit, with the tanh limits at the
stage bias currents, the model gave -15.51 dBm, 4.8 dB below the
transistors' intercept, and the limits were revised from the DC sweeps for
that reason (see the datasheet's Behavioural model section).

The elements are exact at the trimmed centre only, so the model's
rejection at 64 GHz is indicative, and the sparam bench gives that figure.
The IIP3 stretch row is missed at fast_cold (-12.69 dBm against -12 dBm)
and met at the three other corners. No circuit change was made for a
stretch row. With Le left out of the extraction (the planted fault
model_no_degeneration) the error grows to 3.7 to 8.7 dB, and with stage 1's
emitter bypass left out (emitter_bypass_open_model) the model's own S11
rises to -8.36 to -3.00 dB.

## Controller logic

rtl/bitra_ctrl.sv holds the register. A write clocks det_req and trim[3:0]
MSB first while cfg_en is high, and the held code takes the last five bits on
the first clock with cfg_en low. A write of fewer than five bits is
discarded, so a reset or a glitch in the middle of a write cannot leave a
mixed code. The logic bench (benches/logic.tcl) runs two Icarus testbenches
in benches/logic:

| Testbench | Content | Figure |
|---|---|---|
| bitra_ctrl_tb.sv | every word with det_req 0 and 1, read-back on cfg_out, test_mode low and high, writes of 0 to 12 bits, back-to-back writes, reset in the middle of a write, 300 random writes (seed 1), all against the reference model bitra_ctrl_ref.sv | failures, with the number of checks in the log |
| bitra_ctrl_reset_tb.sv | eight power-ups from unknown state and inputs, with the clock running, stopped or floating | unknown_outputs (X or Z bits after reset); wrong known bits count as failures |

In the CI run of revision 95a0a8b the bench made 12,090 checks with no
failure, and the reset test took 2,461 samples of the six output bits with no
unknown bit.

The planted fault lsb_first shifts the register in at the top, so that a
write lands LSB first, and the bench reports some 6,200 failures.

## Tools

The project needs `signoff`, the sign-off command installed on this machine:
its last line is the verdict, and only SIGNOFF PASS is signed off. While open
items stand in signoff/pending, the verdict of a good run is SIGNOFF OPEN.
It also needs ngspice 45 with d_cosim and Icarus's ivlng, Icarus Verilog 13,
OpenVAF, Tcl 8.6 with tcllib, Python 3.11 (for the datasheet tables and the
plotter's tests), GNU make, /usr/bin/time and the IHP SG13G2 kit under
$PDK_ROOT, Magic and KLayout for the layouts of the core, the bias and the
macro, and for the controller the OpenROAD flow scripts (ORFS) under
$FLOW_HOME with their OpenROAD, Yosys and KLayout. The route tests need
python3-venv and the package registry, from which `make venv` installs the
Palace field solver (palace-solver) and gmsh. `make plots` also needs
matplotlib (scripts/requirements-plots.txt).

## Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | one block a file, hand-written SPICE; filter_values.spice is generated by scripts/derive.tcl, bitra_macro.spice by scripts/macro_netlist.tcl and inductor_parts.spice, the drawn inductors' bench models, by scripts/inductor_models.tcl from the field solves in inductor_solves/ |
| rtl/ | bitra_ctrl.sv, the trim controller, bitra_ctrl_block.sv, the controller behind its drivers as the flow hardens it, and the d_cosim wrapper |
| flow/ | the controller's ORFS configuration, its SDC, the flow's hooks and run script, and the slack query |
| model/ | bitra.va, the Verilog-A model |
| scripts/ | derive.tcl, which sizes the filter on the exact network, wire_loads.tcl, which reads the filter's wiring from the extracted core, palace_line.py, which solves one route's cross-section in Palace for the tests, inductor_srf.tcl, the inductors' self-resonance sweep, inductor_em.tcl and inductor_em.py, which solve the drawn inductors in Palace, inductor_models.tcl, inductor_parts.tcl and inductor_coupling.tcl, which model them and run the benches on them, plot_curves.py, which draws the datasheet curves, results_table.py, which writes the datasheet's tables from a signoff run, macro_netlist.tcl, which writes the macro's schematic from the flow's netlist, and lef_pins.tcl, which reads the macro's LEF back |
| benches/ | the signoff benches (search, tester, sparam, power, model, logic, flow, core for the drawn core, bias for the drawn bias and macro for the drawn macro), the logic testbenches, the curve benches and their configuration, the self-resonance sweep's configuration, the port-table run for derive.tcl and the detector's own testbench |
| lib/bitra/ | Tcl packages: measurement arithmetic, bench helpers, controller stimulus, nodal solver, route arithmetic and insertion, the macro's register word, the filter's closed forms, exact network and tester's rule that derive.tcl sizes with, the drawn inductors' solve reader and models, and the what-if copies that the inductor runs share |
| tests/ | tcltest files; inputs written here are in tests/cases/, and the planted faults in tests/faults/ |
| layout/ | the Magic Tcl of the drawn core, one file a block, which also writes the route table, of the drawn bias and of the macro's assembly, and the KLayout steps for the npn13G2 cells, the resistor layers, the pictures, the blocks' pins and the merge of the macro's parts; inductor_parts.txt, the drawn inductors' PCell table, with inductors.py, which draws them, and inductor_read.tcl, which reads them into Magic |
| signoff/ | the configurations (bitra, bitra_core, bitra_bias and bitra_macro), the locked limits (copied unchanged) and the open items |
| doc/ | the datasheet with its tables and curves, the design review table, the design failures met, the layout pictures, and the records of the inductor solves (inductor_em.txt, inductor_em_check.txt), of the benches on the drawn parts (inductor_parts.txt) and of the coupling ladder (inductor_coupling.txt) |

## Filter sizing

`make filter` regenerates circuits/filter_values.spice from
tests/cases/derive/design.tcl. derive.tcl sizes on the exact network of the
reference "Miniaturized Resonator and Bandpass Filter for Silicon-Based
Monolithic Microwave and Millimeter-Wave Integrated Circuits" (Section II,
Fig. 3 and eq. (6) for the zero, eq. (19) for the first guess). It works from
four sets of tables in tests/cases/derive, each written by its generator:

| Tables | Generator | Content |
|---|---|---|
| ports_CORNER_off.txt, ports_CORNER_on.txt | `make ports` (benches/ports.tcl) | stage 1 and stage 2 port admittances and gains at each corner, stage 2 with the detector off and on |
| switch_CORNER.txt | `make ports` | the pi model of each bank bit's switch, off, at 1.08 V and at the corner's vdig |
| wire_loads.txt | `make wire-loads` (scripts/wire_loads.tcl, after `make layout`) | the extracted wiring of the filter's nets, the banks' inner nodes and the couplings across each switch |
| routes.txt | `make routes` (layout/bitra_core.tcl, a copy of the layout's route table) | every drawn RF route, of which derive.tcl puts those on the filter's nets into its network as series L and R, the bank buses as ladders |

The extracted core with its routes sits off derive.tcl's model by an amount
that rises with the code in the same way at every corner, so derive.tcl
moves each code's response by -0.134 GHz plus 0.0235 GHz a code and judges
the tester's rule on that prediction (the basis is in the design file). Most
of the offset is the 1 to 2 pH that the tank supply routes add to each tank,
which the port tables do not hold. The
design is accepted only if, at every corner, the code with the largest S21 at
40 GHz (detector on) is the code centred nearest 40 GHz (detector off),
within codes 2 to 13 and within 0.45 GHz. A neighbour within 0.05 dB of the
pick may swap with it in the detector, so it must pass as well. The
extracted core may lie 0.15 GHz either side of the prediction, and external
inductors at their stated minimum self-resonance pull every centre down by
up to 0.5 GHz (see the datasheet's inductor table), and the picks that this
window admits must lie within codes 2 to 13 too. No step may exceed 0.5 GHz,
the codes must span 1.25 times the mid-code spread over the corners plus the
window's half width, and the spare codes must balance within one code. The
routes inside the stages and at the output are not in derive.tcl's network
and are left to the allowance.

The layout reads its sizes from filter_values.spice and derive.tcl reads the
layout's routes and wiring, so a resize is repeated until neither changes
(`make filter`, `make layout routes wire-loads`, and again). `make all`
checks that the port tables, the filter values, the wire loads and the route
table all match what their generators give now. With the routes at their
40 GHz resistance the codes lost span, and both tanks were tuned higher so
that a smaller fixed Cp keeps the pick on the centred code. On the tank
supply nodes each tank's capacitor and route sit in series with its
inductor and add loss, so Ld1 is 87 pH and R1 1.5 kohm (a loaded Q near
10). On the drawn L1 and L2, with stage 2 tuned into the band by 10 fF at
c4, the fixed Cp is 24.8 fF and the codes span 4.75 to 4.90 GHz over the
corners in derive.tcl's network.

## External inductors

The datasheet's inductor table gives each lumped inductor's value at the
core's pins, its Q and the least self-resonance that the integrator's part
must exceed. `make inductor-srf` (scripts/inductor_srf.tcl, never run by CI)
checks those minimums. It copies the project for each step, gives every
bitra_ind instance in the copy the winding capacitance of its class's
self-resonance at once, and runs `signoff run` on benches/srf.toml, a
configuration of the search and sparam benches alone, at every corner and
mismatch sample. It reads each row's verdict and worst figure from signoff's
report, the picks and every code's centre from the search logs, and fails a
step where a row fails, a pick leaves codes 2 to 13 or a centre falls by more
than derive.tcl's srf_shift_ghz. The match and the output tank (Lb, Lsh, Le,
Ld2) step down first, then L1, L2 and Ld1, which load the filter.

| Class | Stated minimum | First failing step |
|---|---|---|
| Lb, Lsh, Le, Ld2 | 100 GHz | none down to 100 GHz, the ladder's lowest |
| L1, L2, Ld1 | 350 GHz | 300 GHz, where code 0 falls by 0.561 GHz at fast_cold |

With every part at its minimum every row passes at every corner and sample,
and the mid-code centre falls by 0.35 to 0.44 GHz. The sweep of revision
f17e637 (whose circuits and benches are those of revision 7affb71, with Ld1
at 87 pH and Ld2 at 182 pH on the tank supply nodes) took 17 steps and a confirming run, 4171 s
of wall time and 20,455 s of CPU on six cores (`make inductor-srf
SRF_CORES=6`), and its figures are in the datasheet. The circuit of
revision 531de4b had needed 400 GHz for the filter's class.

### Drawn inductors and their field solves

Each inductor is drawn from the table in layout/inductor_parts.txt. A part
of kind pcell is the kit's inductor2 PCell (w, s, d and turns), with an
optional paired TopMetal2 lead that carries both pins beyond the PCell's own
to the part's terminals; Le is a straight TopMetal2 strip over the vss plane,
which the route table will count. `make inductor-cells` draws them in KLayout
(layout/inductors.py, which refuses a diameter below the PCell's own minimum,
because the PCell would widen it without a word), reads each into Magic with
`gds readonly true` as the macro will (layout/inductor_read.tcl), and runs
the kit's KLayout DRC on each without the density rules, which belong to the
chip. `make test` builds them first, so every CI run checks the DRC of all
seven.

`make inductors-em` (scripts/inductor_em.tcl, `EM_CORES` at a time, never run
by CI) solves each part with Palace's driven solver as a two-port from its
pins and writes circuits/inductor_solves/NAME.s2p, each with its mesh,
substrate and CPU time in its header, and doc/inductor_em.txt with every
part's figures against its target and any failure. `--split N` runs a
solve's frequencies over N jobs and merges them. Every pair whose
closed-form coupling exceeds a tenth of what it tolerates is also solved
together at its places in the floor plan, on a coarser mesh at 1 and
40 GHz (`make inductor-groups`), into circuits/inductor_groups (the
four-port and each part's own two-port with the other's pins open), and
the solved coupling at 40 GHz takes the place of the closed form in the
benches and the floor plan's check.
scripts/inductor_em.py builds the mesh in gmsh from the part's drawn
polygons:

| Item | How it is modelled |
|---|---|
| Stack | heights, thicknesses and permittivities of the kit's ITF (the typical interconnect stack), read by lib/bitra/routes.tcl; the thin layers under Metal1 as one slab of their series permittivity |
| Substrate | 200 um of silicon, permittivity 11.9, 2 S/m (50 ohm cm), with PEC below it and at its sides as the substrate's contacts; the kit here states no substrate resistivity, so this figure is ours |
| Ground | a Metal1 plane (PEC) beyond the part's IND marker only, 40 um out to the domain's walls; the window under the marker stays open, as the kit's PCell blocks every fill layer there |
| Metal | TopMetal2, TopMetal1 and TopVia2 blocks removed from the mesh, their faces a surface of finite conductivity (the ITF's sheet resistance), half the metal's thickness on each face so that a strip has its DC resistance at low frequency and its skin loss at 40 GHz |
| Ports | a 2 um gap from each pin to a grounded bar beyond it, 50 ohm lumped ports in the gaps |
| Mesh | 4 um on the metal's faces, 2.5 um at its edges, growing by 0.35 of the distance, order 2; a part that is its own mirror image is solved as its half twice (mirror plane PMC and PEC) |
| Solver | MUMPS on the whole complex system, because the default multigrid stalls on the lossy substrate; the driver reads Palace's log and fails a solve unless every frequency's GMRES says it converged (the error estimate's PCG, cut to ten iterations, warns at every frequency and does not touch the fields) |

A face of the mesh at the plane's height is PEC only where it lies outside
every marker's outline. The first record tested the height alone, so the
window's own face was closed and every part was solved over a solid plane
(doc/failures.rst). After each recorded solve the driver reads the mesh back
(`inductor_em.py window`) and fails the part if a PEC triangle above the
silicon lies inside its marker.

tests/inductor_em.test holds the solver by a known answer that sees the
window. A single turn of 150 um outside (w = 8 um, d = 134 um) is solved at
1 GHz on one coarse mesh (about 6,800 tetrahedra) and compared with the
closed form of a circular loop of the same area, L = mu0 R (ln(8R/a) - 2)
with a = 0.2235 (w + t), 317.9 pH. The vss plane beyond the marker carries
the turn's image currents and lowers its L, and the coarse mesh moves it a
few percent, so the band is -15 % to +5 %. The solve lands at 287.2 pH,
9.6 % under. The same turn solved by a copy of the solver patched with
tests/faults/closed_window.patch, a deliberate test bug that closes the
window again, lands at 195.9 pH, 38.4 % under, and the test shows it failing,
as it shows the read-back finding PEC inside that copy's marker. The two
solves run side by side and take about 48 and 32 s of CPU (the CI run of 16a14f2). The tests also
hold the four-port arithmetic of a group (two coupled coils give back their
k and its sign), one coarse solve of L2 at 40 GHz against its record (about
3,400 tetrahedra, 16 s of CPU in the CI run of 16a14f2), the stack and the mirror arithmetic.

`make inductor-em-check` checks the setup further and records
doc/inductor_em_check.txt: a straight TopMetal2 strip over the plane against
the microstrip closed form, and on L2 a refined mesh and the whole part
against its mirrored half.

### Floor plan with the parts

`make floorplan` (run by every `make test`) draws the macro's floor plan with
its parts from layout/floorplan.txt: the core's outline and its inductor
terminals as the redrawn core will have them, each part placed whole on its
terminals, its IND marker, its lead and the vss plane around it, and the
planned routes. scripts/floorplan.tcl checks it and writes doc/floorplan.txt,
and doc/floorplan.png shows it. Its checks (pins, markers, clearances,
blocks, the filter's path, area, coupling and guards) and their figures are
in the datasheet's section Floor plan with the drawn inductors.

L2 sits on m1 and m2, because its 63 pH cannot afford a lead. L1 and Ld1
sit at the end of paired leads of 40 and 25 um and Lb of 45 um, so that the
leads' inductance is in the parts and off the filter's path, and Lb and Lsh
each land on their own in_m terminal, joined by a 160 um TopMetal1 link that
the match must be centred on. tests/floorplan.test shows each check failing
on a case written for it, and holds the Neumann integral to Maxwell's
formula for coaxial loops.

### Drawn inductor models

lib/bitra/inductor.tcl reads each solve (port 1 on the first node of the
part's instance in circuits/bitra.spice, both ports on vss) and takes the
part's figures at 40 GHz: Cp = Im(Y11 + Y12)/w and Cn = Im(Y22 + Y12)/w,
L_eff = Im(-1/Y12)/w, and Q from 1/Y11 with port 2 grounded. The
self-resonance is where Im(Y11) first rises through zero.

Each model is a pi of the solve fitted over its points from 1 to 110 GHz,
the band of the K row, that lie below the part's self-resonance, which a pi
cannot follow past: L, each pin's capacitance to vss and a capacitance
across the pins only where the fit gives a positive one. A part whose series
branch turns capacitive below its self-resonance gets no model and stays
lumped. The bench model
(circuits/inductor_parts.spice) then takes the series R that makes its own
Q at 40 GHz, second pin grounded, exactly the specification's 15, which is
less than w L / 15 where the pin capacitance lifts the apparent L. The
second model (circuits/inductor_parts_own.spice) carries the part's own
solved loss, the series branch's resistance at 40 GHz and a resistor under
each pin capacitor for the substrate. Each file states every part's fit and
its worst error in the two-port admittances over the band.

| Command | What it does |
|---|---|
| `make inductor-models` | writes both model files from the solves (scripts/inductor_models.tcl), bitra_part_NAME p n sub |
| `make check-inductor-models` | regenerates them into build/ and compares them with the committed files |
| `make inductor-parts` | the search, sparam, tester and model benches of signoff/bitra.toml and the macro bench of signoff/bitra_macro.toml at every corner and sample of their rows, on a copy with the parts' own-loss models in place of their bench models, summary in doc/inductor_parts.txt |
| `make inductor-couplings` | every pair's closed-form coupling at its floor-plan place, with the worse sign of circuits/inductor_coupling_signs.txt, into circuits/inductor_couplings.txt, which the sparam and macro benches read |
| `make inductor-coupling-signs` | each pair alone at either sign in the sparam bench at fast_cold, the sign record |
| `make inductor-coupling` | the coupling ladder on the drawn parts' models, one pair at a time over the others' closed-form couplings at every corner, summary in doc/inductor_coupling.txt and each pair's tolerance in circuits/inductor_coupling_tolerance.txt |

tests/inductor.test regenerates the models from the committed solves and
compares them with the committed files, so a stale model fails CI. The test
solves in tests/cases/inductors are written by make_solves.tcl beside them
from known pi networks. The last two targets of the table are never run by
CI, and share their snapshot, drift check, report reading and signoff runs
with `make inductor-srf` through lib/bitra/whatif.tcl. Every RF bench of
signoff/ places the parts' bench models, each in its holder subcircuit of
circuits/bitra.spice with the vss plane on its sub pin. derive.tcl sizes
the filter on the drawn L1 and L2 models.

The last run of `make inductor-parts` (doc/inductor_parts.txt, on revision
2ebf19d) put every part's own-loss model in place of its bench model at
once and ran the search, sparam, tester and model benches and the macro
bench at every corner and sample of their rows. Every row of the
specification passes, trim_centre_mismatch with 0.447 GHz on typ sample 8
(0.651 GHz on revision 40dd573), and the project's rows code_step and
upper_mode miss as they do on the bench models, so the run ends with status
1. The run took 1768 s of wall time and 8587 s of CPU with -j 3, beside the
coupling ladder.

## Core layout

`make layout` draws bitra_core in Magic from the kit's generators and writes
build/layout/bitra_core.gds and its route table, build/layout/routes.txt. The
npn13G2 cells come from the kit's KLayout PCell, and a KLayout step adds the
EXTBlock and nSD layers that Magic leaves out of its poly resistors. The cap
sides of the filter are read from circuits/filter_values.spice at run time.
The inductors are drawn apart from the core and not yet placed (see Drawn
inductors and their field solves), and each one's two ends are labelled
ports of the core right on the device terminals they serve, so an inductor's
value counts everything from its pins outwards. `make layout-png` renders
doc/bitra_core_layout.png from the GDS.

    signoff run signoff/bitra_core.toml --only drc,lvs,pex

At 40 GHz a route is an inductor as large as the design's own (a 3 um
TopMetal1 line over a Metal1 plane has 0.42 nH/mm), so the floor plan is
built around a short RF path. The filter lies along the bottom, with each
bank's fixed Cp hanging from its upper bus at the resonator end. Stage 1
stands upside down over bank 1, so that Q2's collector sits over that bus's
feed, and stage 2 stands over bank 2 with Q3's base over its feed. The
detector sits over stage 2 with its tap over the output match. Each cascode
base decoupling and the stage 2 emitter bypass stand beside their
transistors. Stage 1's 4 pF tank capacitor stands in a column right of Q1
and Q2, and stage 2's 3 pF one above its emitter bypass, each with its
bottom plate bridged on Metal5 to the stage's bypass plate, its 10 ohm feed
along an edge and the vtank pin on the top-plate corner nearest the
collector. The 1.3 pF vdd decoupling lies in stage 2 right under the
detector's vdd pin. Every RF line runs on TopMetal1 over a Metal1 ground plane tied
to vss, and the banks' lower buses run on Metal5 over the plane. vdd and vcas
run on TopMetal1 rails above the blocks and vss on rails above and below,
joined by a TopMetal2 strap, with TopMetal2 drops to each block.

The layout writes the route table as it draws: one line a segment, with the
net, its two ends, the layer, length, width and height over the plane, and
the devices at its far end, each named by its model, size and terminal nets
with the number that must match. A bank bus is a ladder, one segment between
neighbouring taps, so the code dependence of the bus inductance is in the
netlist. lib/bitra/routes.tcl turns each segment into a series L from the
microstrip closed form of Hammerstad and Jensen, "Accurate Models for
Microstrip Computer-Aided Design", on the layer stack of the kit's ITF file,
and a series R at 40 GHz. The R comes from Wheeler's incremental inductance
rule as Pucel, Masse and Hartwig apply it in "Losses in Microstrip" (the
section on conductor loss), taken on the same closed form for the strip and
for its return in the Metal1 plane, each with the real part of the surface
impedance of a slab of its own thickness and never less than its sheet
resistance. A drawn TopMetal1 route then has 1.5 to 3.3 times its DC
resistance, and a Metal5 bus 1.07 times. The benches insert that 40 GHz value
at every frequency. Every RF bench (search,
tester, sparam, model and core, and the curve benches) inserts these into the
extracted netlist that signoff supplies before any deck includes it, and a
device count or a terminal net that differs from the table stops the bench.
The power bench is a DC figure and takes the netlist as it is. The insertion
stands in for an extraction with inductance, which signoff cannot give (see
signoff/pending).

| Route figure | Value |
|---|---|
| Sum on the filter's path at code 0, Q2's collector through both fixed Cp to Q3's base | 27.1 pH, against a budget of 40 pH, and 1.05 ohm at 40 GHz (0.62 ohm at DC) |
| Mid-code centre at typ on the extracted core, with the routes against without | 39.93 GHz against 41.73 GHz, so -1.80 GHz |
| The same in derive.tcl's network | 39.62 GHz against 41.58 GHz, so -1.96 GHz |
| S21 at the trimmed centre and NF, route R at 40 GHz against R at DC, typ | 21.57 against 22.05 dB, 3.25 against 3.17 dB |
| The same at slow_hot | 15.71 against 16.18 dB, 5.33 against 5.18 dB |
| Closed form against Palace, C' and L' of every layer and width in the table | within 1.4 % and 0.4 % |
| Closed form against Magic's extraction of a 3 um TopMetal1 strip over a plane | 105.2 against 105.3 pF/m |

The path sum comes from the search bench's log. The figures with the routes
as drawn are the search bench's in the CI run of revision b41244c. Those
without the routes and with R at DC come from the search bench run with
`signoff sim --samples 0` on copies of that revision whose route arithmetic
gave every segment zero length, or R at DC, at typ and slow_hot. The
derive.tcl figure is from its report, and the solver and Magic figures from
tests/palace.test and tests/routes.test. If every route were 30 % off at
once, the mid-code centre would move by about 30 % of the 1.80 GHz that the
routes move it, about 0.55 GHz or one and a half codes, which is more than
the spare codes beyond derive.tcl's window hold at the upper end. The closed form and the field
solver agree to about 1 % on the lines' cross-sections, but the via stacks
and the ends of each line are counted only as added length, and no
measurement checks them.

At 40 GHz every fF of wiring on the RF nodes moves the passband as well.
After `signoff extract signoff/bitra_core.toml bitra_core`, `make
wire-report` prints the extracted capacitance of each RF net to vss and to
every other net above 1 fF.

## Controller flow

The controller is hardened as bitra_ctrl_block (rtl/bitra_ctrl_block.sv),
bitra_ctrl behind the kit cells that drive the switch lines: four
sg13g2_buf_4 on trim[3:0] and an sg13g2_buf_2 on det_en. flow/keep.tcl marks
the five drivers do-not-touch before the floorplan, so that the resizer and
the port buffering leave them as instantiated, and flow/pdn.tcl lifts the
mark for the global supply connection alone, which skips such cells.
flow/pins.tcl places every pin on Metal4 as a 0.2 by 0.72 um rectangle at
the die's edge, 9.6 um apart: trim[0] to trim[3] and det_en on the top edge,
which faces the core, and clk, rst_n, test_mode, cfg_en, cfg_data and
cfg_out on the bottom edge. The script `tclsh flow/flow.tcl FOLDER` runs
ORFS from synthesis to the final report and GDS with flow/config.mk and
flow/constraint.sdc, and `make flow` runs it once, early in `make all`, into
build/flow. The flow bench (benches/flow.tcl) never starts the flow. It
fails when a flow source is newer than that run, then opens the run's
routed database once for each Liberty corner in its own folder, reads the
committed SDC and the flow's extracted SPEF, and writes the worst setup and
hold slack and the antenna count to slack_slow.log and slack_fast.log. One
corner is loaded a session, so no figure mixes the two. Besides the
violations and slack it counts the pins that are off their edge, off
Metal4, out of order, closer than 5 um or deeper than 2 um (flow_pins). `make macro-netlist` writes
circuits/bitra_macro.spice from the flow's final Verilog and DEF, and `make
check-macro-netlist`, part of `make all`, fails when the committed file
differs. `make flow-png` renders doc/bitra_ctrl_layout.png from the final
GDS.

| Setting | Value | Reason |
|---|---|---|
| Clock | 10 ns on clk, uncertainty 0.2 ns for setup and 0.05 ns for hold | the controller runs at 100 MHz |
| Corners | slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, both repaired by the flow | |
| Derate | 0.95 early and 1.05 late on cells and nets, in the SDC | |
| Inputs | 2.0 ns late and 0.5 ns early after clk, driven by sg13g2_buf_4 | |
| Outputs | 2.0 ns late and 0.0 ns early, 10 fF load | the load is a buffer input and its route |
| rst_n | timed like the other inputs | the host releases it on a clk edge, so recovery and removal are checked |
| Die | 94.5 um square, core 56.7 um (15 rows), 80 cells after the flow (14 flip-flops, the five drivers and the flow's input and output buffers) | the stock power grid's TopMetal straps need 53.6 um of core each way |
| Hold margin | 0.1 ns | the flow repairs hold on estimated parasitics |
| Clock tree | clusters of 8 sinks at most, a buffer every 100 um | the Liberty fanout limit of 8 holds on the tree too |
| Tracks | pitch 0.48 um in x and 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' pin grid |
| Global routing | layer adjustment 0.3 | |
| Fill | sg13g2_fill_1 to sg13g2_fill_8, placed before detailed routing | decap cells are left out, and the router sees the fill |

The violation count adds the detailed router's final count (its log and its
report must agree) and the nets that check_antennas flags on the final
layout. From the flow bench in the CI run of revision 95a0a8b:

| Figure | Limit | Value | Where |
|---|---|---|---|
| Routing and antenna violations | 0 | 0 | router 0, antenna 0 |
| Worst setup slack | >= 0 ns | 5.402 ns | slow |
| Worst hold slack | >= 0 ns | 0.150 ns | fast |
| Pins off their edge, layer or order, closer than 5 um or deeper than 2 um | 0 | 0 | |

The flow took 117 s of wall time and 135 s of CPU on two threads in that
CI run's build, and the bench's two slack sessions a few seconds more.

## Bias layout

`make bias-layout` draws bitra_bias in Magic from the kit's generators, in
the manner of the core, and writes build/bias/bitra_bias.gds. The HBTs stand
in one row at a 7.2 um pitch with a dummy at each end (the cascode diode,
the master and the error amplifier's pair), the PMOS output device and the
pair's loads stand in one n-well with dummies beside the loads, and every
rppd runs vertically under the HBT that it serves. Ccas, Cbm and Cc lie
along the top. The pins are TopMetal2 pads along the bottom edge, vb1, vss,
vcas, vdd, vdet and vb2 from left to right, with iref on the top edge, so
that the macro runs each feed straight down to the core. `make bias-png`
renders doc/bitra_bias_layout.png.

`signoff run signoff/bitra_bias.toml` judges the drawn bias alone: DRC, LVS,
extraction, and bias_overshoot from the bias bench (benches/bias.tcl). The
bench feeds the extracted bias from the PMOS reference source, loads it with
the schematic core and its inductors, steps the 100 uA reference up and
down by 10 uA in both detector states, and takes the largest overshoot of
either stage's current. signoff/bitra.toml takes the extracted bias in every
RF bench as well.

| Corner | bias_overshoot | Bench CPU |
|---|---|---|
| typ | 1.655 % | 5.8 s |
| slow_cold | 0.772 % | 5.5 s |
| slow_hot | 0.993 % | 7.6 s |
| fast_cold | 1.299 % | 6.1 s |

The figures are the bias bench's in the CI run of revision 95a0a8b, on the
extracted bias against the row's 20 %. The planted fault compensation_open
leaves Cc out of the schematic and the layout, where a Metal5 plate keeps
iref reaching its pin. The loop then oscillates near 200 MHz, so the bench's
254.6 to 5034.6 % only say that the step response is far out of bounds.
Leaving out Ccas (1.67 % at typ) or Cbm (0.83 %) on the schematic moved the
overshoot too little for a fault that the row could catch.

## Macro assembly

`make macro` places the core, the bias and the controller's routed block in
Magic (layout/bitra_macro.tcl) and writes build/macro/bitra_macro.gds and
its LEF, build/macro/bitra_macro.lef. It is a placement script, not a
router. layout/macro_parts.py first merges the three GDS files with the
children of the core and the bias renamed apart, because the two Magic
sessions number their generated cells alike, and layout/pins.py reads each
block's port labels and the metal under them. The bias stands above the
core with its vb1 pad over the core's vb1 drop. Its supply pads drop
straight onto the core's vss, vcas and vdd rails, and vdet and vb2 cross
the channel between the two on TopMetal1 runs of their own. The controller
stands below the core's bottom vss rail. Its trim and det_en pins climb on
Metal4, jog on Metal5 at a level each and climb again to the core's trim
lines, two TopMetal1 straps join its vss ring to the core's bottom rail,
and vdig comes in on TopMetal2 from the bottom edge to its vdd ring and to
the 60 um square cap_cmim beside it. vdd, vss, iref, det_p and det_n leave
on TopMetal2 through the top edge. rf_in and rf_out are pads on the ends of
the core's own 50 ohm lines, each between two vss pads, so the macro adds
no RF stub. The logic pins are Metal4 rectangles at the bottom edge,
reached through Metal5, and the inductor terminals are TopMetal2 pads in
place. The datasheet lists every pin with its layer and box.

Magic writes the LEF with `lef write -hide`, whose pins are the labelled
shapes and whose obstructions cover everything else. scripts/lef_pins.tcl
reads it back as the last step of `make macro` and fails if a logic pin is
off Metal4 and Metal5, lacks DIRECTION or USE, or reaches more than 3 um
into the macro (each is 1.46 um deep). circuits/bitra_macro.spice, the
macro's schematic without its inductors, is written by `make macro-netlist`
from the flow's final Verilog and DEF, with the core, the bias and the
devices of circuits/macro_devices.spice.

`signoff run signoff/bitra_macro.toml` judges the whole macro: DRC, LVS,
extraction and the LEF, and macro_s21_centre from the macro bench
(benches/macro.tcl). The bench takes the extracted macro with the core's
route table renamed onto the macro's nets, the drawn inductors' bench
models at its pins with every pair's coupling, vdd through 100 pH and iref
from the PMOS source. The clock is held low, so the slave latch of every
flip-flop holds its state, and the bench holds the node that follows Q in
each flip-flop of the word through 1 kohm from a source at the stored
level, and the controller's other flip-flops at 0. Two reference points
(code 0 with the detector on, code 15 with it off) are solved from scratch
in one deck, and every code's operating point starts from values composed
from them: a node that moves between the two takes the value of the
reference whose bit agrees with the code. The start is held by an element
of our own (benches/start_value.va, built by `make macro`), which pulls its
node to an alterable target in the first iteration of an operating point
only, and the npn13G2 nodes, which the word does not move, keep nodesets.
The codes then run in one ngspice session in pipe mode, which parses the
deck once and alters the keepers and the targets from code to code, and
every point converges directly, with no gmin stepping. The ten dummy
npn13G2 of the macro, with every terminal on vss, are left out of the
simulated netlist, because one of them
alone stops direct iteration. The bench reads S21 at 40 GHz at the 16 codes
with the detector on, picks the code as the tester does, and sweeps the
picked code with the detector off. At the operating point of every sweep (kept by
`.options keepopinfo`) it reads trim[3:0] and det_en back and stops unless
they hold the word written. The planted fault crossed_trim_lines runs
trim[0] and trim[1] to each other's core lines, and LVS catches it.

| Corner | Picked code | Centre | macro_s21_centre | Bench CPU | Search bench CPU |
|---|---|---|---|---|---|
| typ | 8 | 39.65 GHz | 22.49 dB | 25.3 s | 24.7 s |
| slow_cold | 4 | 39.78 GHz | 20.82 dB | 27.8 s | 24.8 s |
| slow_hot | 4 | 39.72 GHz | 16.15 dB | 33.2 s | 50.2 s |
| fast_cold | 12 | 39.95 GHz | 28.34 dB | 27.0 s | 19.8 s |

The figures are the macro bench's in the CI run of revision 58e853d, on the
extracted macro with the drawn parts' bench models and every pair's
coupling, against the row's 12 dB, and the search bench's CPU is that of
the same run (its sweep and its noise run, user time). It is within the
search's CPU at slow_hot and over it by 0.6 s at typ, 3.0 s at slow_cold and
7.2 s at fast_cold (6.5 s in the CI run of revision 6232bd1), where its two
reference points are solved from scratch. The recorded trials show that this design cannot come within the
search at fast_cold, so the item stays open (doc/failures.rst,
signoff/pending, macro_bench_time).
At typ and slow_hot the session prints the same figures as the earlier
bench, which parsed the deck for every code (doc/failures.rst).
crossed_trim_lines fails LVS, which finds bank 1's switches and capacitors
on each other's lines.
