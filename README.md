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

## Results

The figures are from the CI run of revision 76b131e (`bash .ci/run` on a
clean clone, empty HOME, 8 cores), whose circuit is that of 58e853d. Each
is the worst over the four corners, and over the mismatch samples where the
row has them. "Extracted" is the
core and the bias drawn in layout/ and extracted by signoff with
capacitance only, with the core's drawn routes' series L and R at 40 GHz
inserted and the drawn inductors' bench models at the pins. The Run column
names the bench and the circuit that it simulated.

| Row | Limit | Worst figure | Run |
|---|---|---|---|
| Gain at the picked code in transient, typ (function_typ) | >= 12 dB | 22.32 dB | tester, extracted core and bias |
| The same at every corner (function) | >= 12 dB | 16.04 dB (slow_hot) | tester, extracted core and bias |
| S21 at the trimmed centre (s21_centre) | >= 12 dB | 16.09 dB (slow_hot) | search, extracted core and bias |
| The same, core alone (core_s21_centre) | >= 12 dB | 16.09 dB (slow_hot) | core, extracted core, schematic bias |
| The same, whole macro (macro_s21_centre) | >= 12 dB | 16.15 dB (slow_hot) | macro, extracted macro with the core's routes |
| Noise figure at 40 GHz, from .noise (noise_figure) | <= 6 dB | 5.48 dB (slow_hot) | search, extracted core and bias |
| The same, stretch (noise_figure_stretch) | <= 5 dB | 5.48 dB (slow_hot), missed | search, extracted core and bias |
| S11, 39 to 41 GHz (s11) | <= -8 dB | -11.28 dB (slow_hot) | search, extracted core and bias |
| The same, 5 mismatch samples at every corner (s11_mismatch) | <= -8 dB | -11.43 dB (slow_hot sample 3) | search, extracted core and bias |
| Trimmed centre from 40 GHz (trim_centre) | <= 0.6 GHz | 0.25 GHz (typ) | search, extracted core and bias |
| The same, 10 mismatch samples (trim_centre_mismatch) | <= 0.6 GHz | 0.38 GHz (typ sample 8) | search, extracted core and bias |
| Detector confirms the pick (trim_confirm) | 1 | 1 (every corner) | tester, extracted core and bias |
| The same, 5 mismatch samples (trim_confirm_mismatch) | 1 | 1 (every sample) | tester, extracted core and bias |
| Untrimmed centre at code 8 (untrimmed_centre) | reported | 38.45 (slow_hot) to 41.25 GHz (fast_cold) | search, extracted core and bias |
| Rejection at 64 GHz, every code, both detector states (rejection) | >= 25 dB | 45.74 dB (slow_cold) | sparam, extracted core and bias |
| Rollett K, 1 to 110 GHz, every code, both detector states (stability_k) | > 1 | 54.19 (fast_cold) | sparam, extracted core and bias |
| abs(Delta), the same sweep (stability_delta) | < 1 | 0.935 (fast_cold) | sparam, extracted core and bias |
| Supply power, detector off (power) | <= 30 mW | 24.07 mW (typ) | power, extracted core and bias, no routes inserted |
| Overshoot of the stage currents on a 10 uA reference step (bias_overshoot) | <= 20 % | 1.73 % (typ) | bias, extracted bias, schematic stages |
| Model against the transistors, S21 at the trimmed centre (model_s21) | <= 1 dB | 0.24 dB (fast_cold) | model, against the extracted core and bias |
| IIP3 on the model, two tones at the trimmed centre (model_iip3, stretch) | >= -12 dBm | -12.42 dBm (fast_cold), missed | model, elements from the extracted core and bias |
| Logic bench failures (logic_bench) | 0 | 0 | logic, RTL in Icarus |
| Unknown outputs after reset (logic_reset) | 0 | 0 | logic, RTL in Icarus |
| Routing and antenna violations (flow_violations) | 0 | 0 | flow, routed controller |
| Worst setup slack, slow and fast, 5 % derate (flow_setup) | >= 0 ns | 5.402 ns (slow) | flow, routed controller |
| Worst hold slack, slow and fast, 5 % derate (flow_hold) | >= 0 ns | 0.150 ns (fast) | flow, routed controller |

Every row is met apart from the two stretch rows, which gate nothing, and
untrimmed_centre, which is only reported. No circuit change was made for a
stretch row. The datasheet's Results section gives every row with its
typical figure, and the project's own rows besides (trim_monotonic,
trim_step, code_step, upper_mode, iref_headroom, detector_response,
model_s11 and flow_pins). Two of them, code_step and upper_mode, are missed
at every corner and stand open in signoff/pending with their recorded
attempts.

## Running it

The main job is the production trim at the typical corner on the extracted
core and bias with the core's routes:

    make tester

It builds the RTL and draws the core and the bias (about 20 s on a fresh
clone), then runs signoff's tester bench at typ with its five transients
side by side. The tests:

    make test

`make test` first builds the RTL, a Python venv in build/venv with Palace
and gmsh from the package registry (the palace-solver and gmsh wheels), the
seven drawn inductor cells with the kit's DRC on each and the floor plan
with its checks and picture, about 3.5 minutes together, and then runs every
tcltest file in tests/. Four tests are listed misses in
tests/known_misses.txt, each with its reason. tests/make.test checks on a
fresh copy of the tree that both commands build what they need before they
start, and .ci/run runs `make test` beside the sign-off. On a fresh clone of
main at revision 39e0dd9 (the circuit of 58e853d) with an empty HOME and
nothing built, `make tester` took 100 s and then `make test` 337 s, both
passing (1039 tests passed and the 4 listed misses failed).

The whole check, as CI runs it, is `bash .ci/run`. It builds everything
with `make all`, runs `make test` and the four sign-off configurations side
by side, and prints the build's time, the tester's CPU at slow_cold, the
macro bench's CPU at each corner and the open items. On a clean clone of
revision 76b131e with 8 cores and an empty HOME, CI took 710 s and the
tester at slow_cold 205.0 s of CPU time. The run of revision 58e853d, with
the same circuit, took 1720 s and 537.3 s; where the difference comes from
was not looked into.

`make macro` writes the hard macro's GDS and LEF to build/macro (`make all`
builds it too).

## Pins

The table gives the pins of bitra_macro as its LEF has them. The RF and
supply pins are on TopMetal2 at the edges and the logic pins on Metal4 at
the bottom edge.

| Pin | Direction, use | Layer | Edge | Function |
|---|---|---|---|---|
| rf_in | input, signal | TopMetal2 | left | RF input |
| rf_out | output, signal | TopMetal2 | right | RF output |
| vdd | inout, power | TopMetal2 | top | analog supply |
| vdig | inout, power | TopMetal2 | bottom | controller and trim drivers |
| vss | inout, ground | TopMetal2 | left, right, top | ground, two pads beside each RF pin and a strap at the top |
| iref | input, signal | TopMetal2 | top | bias reference current |
| det_p, det_n | output, signal | TopMetal2 | top | detector output and its replica |
| clk | input, signal | Metal4 | bottom | controller clock |
| rst_n | input, signal | Metal4 | bottom | asynchronous reset, active low |
| test_mode | input, signal | Metal4 | bottom | enables the detector |
| cfg_en, cfg_data | input, signal | Metal4 | bottom | serial write of the register |
| cfg_out | output, signal | Metal4 | bottom | serial read-back of the register |

The terminals of the seven inductors are pins of the LEF too, in place over
the core and at no edge, each inout and signal. They are pins today because
no part is placed in the macro yet, and this will change when the parts are
placed. Five of them lie under TopMetal1 of other nets, so no part can land
on them yet (signoff/pending).

| Part | Pins | Layer |
|---|---|---|
| Lb | in_m, b1 | Metal5, Metal1 |
| Lsh | in_m, vb1 | Metal5, TopMetal2 |
| Le | e1, e1_dc | Metal2, TopMetal2 |
| Ld1 | c2, vtank1 | TopMetal2 |
| L1 | p1, p2 | TopMetal2 |
| L2 | m1, m2 | Metal5 |
| Ld2 | c4, vtank2 | TopMetal2 |

The datasheet's Ports section gives each pin's level, and its Macro section
each pin's box and the macro's size. The plan of the macro:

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

## Documents

- doc/datasheet.rst, the datasheet: the design, the ports and the macro's
  pins, the operating conditions, every row's figures, the drawn inductors
  with their floor plan and coupling, the mirror loop, the planted faults,
  the trim procedure and serial write, the curves and the behavioural
  model.
- doc/verification.rst: how each figure is obtained and what is not run,
  with the benches, corners and mismatch samples, the field solves, the
  coupling ladder, the two-tone run, the CI record, the tests and their
  listed misses.
- doc/design_review.rst, the design review: each finding with its fix and
  the test or run that covers it.

## Tools

The project needs `signoff`, the sign-off command installed on this
machine. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every check that failed is a listed open item in
signoff/pending, which is the verdict of a good run while open items stand.
SIGNOFF PARTIAL follows a run with `--only`, and SIGNOFF FAIL any other
failure.

It also needs ngspice 45 with d_cosim and Icarus's ivlng, Icarus Verilog
13, OpenVAF, Tcl 8.6 with tcllib, Python 3.11 (for the datasheet tables and
the plotter's tests), GNU make, /usr/bin/time and the IHP SG13G2 kit under
$PDK_ROOT, Magic and KLayout for the layouts of the core, the bias and the
macro, and for the controller the OpenROAD flow scripts (ORFS) under
$FLOW_HOME with their OpenROAD, Yosys and KLayout. The route tests need
python3-venv and the package registry, from which `make venv` installs the
Palace field solver (palace-solver) and gmsh. `make plots` also needs
matplotlib (scripts/requirements-plots.txt).
