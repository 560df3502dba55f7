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
           Lb   (series-shunt match)            Cp bank    BCSRR     Cp bank
rf_in ──||──LLL──┬── Q1/Q2 cascode ── Ld1 ──┬──[ Cp ]──┬ C1 ┬ L1 ┬ C1 ┬──[ Cp ]──┬── Q3/Q4 cascode ── Ld2 ──┬──||── rf_out
                Lsh       │ Le          R1 (rppd)      │    └C2─L2─C2┘    │   R2 (rppd)                        │
                          vss                          rhigh bias on switch nodes                   detector + replica
iref ── bias (HBT mirror on rppd) ── vb1, vb2, vcas, vdet                                                      ── det_p, det_n
clk, rst_n, test_mode, cfg_en, cfg_data ── bitra_ctrl (sg13g2 cells, vdig) ── trim[3:0], det_en ── cfg_out
```

## Results

Every figure below is from the schematic (no layout is drawn yet), simulated
by `signoff run signoff/bitra.toml` on this revision, at the four corners of
signoff/bitra.limits.toml and on the fixed mismatch seeds. The worst corner is
named. Nothing here comes from the model, which is not built yet.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Gain at the picked code, whole circuit in transient (function_typ) | >= 12 dB | 23.43 dB | typ | met |
| Same, every corner (function) | >= 12 dB | 17.85 dB | slow_hot | met |
| S21 at the trimmed centre | >= 12 dB | 17.96 dB | slow_hot | met |
| Noise figure at 40 GHz, from .noise | <= 6 dB (stretch 5) | 5.08 dB | slow_hot | met, stretch missed |
| S11, 39 to 41 GHz | <= -8 dB | -12.11 dB | slow_hot | met |
| Rejection at 64 GHz, every code | >= 25 dB | 47.8 dB | fast_cold | met |
| Rollett K, 1 to 110 GHz, every code | > 1 | 2151 | slow_cold | met |
| abs(Delta), 1 to 110 GHz, every code | < 1 | 0.953 | fast_cold | met |
| Trimmed centre from 40 GHz | <= 0.6 GHz | 0.19 GHz | typ | met |
| Same, 10 mismatch samples | <= 0.6 GHz | 0.24 GHz | typ sample 5 | met |
| Detector confirms the pick (trim_confirm) | 1 | 0 | slow_hot, fast_cold | missed (pending) |
| Same, 5 mismatch samples | 1 | 1 | every sample | met |
| Untrimmed centre at code 8 (reported) | | 38.34 to 41.31 GHz | slow_hot, fast_cold | reported |
| Supply power, detector off | <= 30 mW | 22.74 mW | typ | met |
| Model, logic bench, reset test, flow | | | | not built (pending) |

At typical the tester picks code 7 and reads 37.44 mV against 36.85 mV at
code 8 and 36.19 mV at code 6, a margin of 0.59 mV beside an AC-predicted lead
of 0.32 mV and a resolution of 0.02 uV (the picked code rerun at half the
grid). The misses, the unbuilt parts and their reasons are listed in
signoff/pending, which CI prints.

## Trim procedure

The production tester trims each part in test mode. It applies a -30 dBm
tone at 40 GHz to rf_in, writes each code with det_req set (5 bits at
100 MHz, MSB first), waits for the detector to settle, and reads
det_p - det_n. It keeps the code with the largest reading.

| Quantity | Value | Reason |
|---|---|---|
| Tie band | 0.1 mV | the resolution of the production DC reading (three counts of a 16-bit converter on a 2 V range) |
| Detector minimum response | 5 mV | the picked reading less the reading before the tone; a part below it has a dead or open detector and is rejected |
| Read window | 5 ns, 200 periods of the tone | the bench's window; a production reading averages longer |

Neighbouring codes can read the same, because 40 GHz may lie midway between
two centres. A neighbour that reads within the tie band of the pick is a tie,
and the tester may keep either code. The design therefore requires that a
tied neighbour's code meets every trimmed-code row too (S21 at its centre,
NF, S11 from 39 to 41 GHz and its centre within 0.6 GHz of 40 GHz), and that
the AC search predicts a lead within the band as well. The tester bench
checks both, and also that each lead has settled to a tenth of the band
between the two halves of its read window and that the bench resolves a
tenth of the band.

## Running it

The main job, the production trim at the typical corner (about 8 minutes):

    make tester

The tests (Tcl tcltest: the measurement package, the filter sizing, the chain
against the sizing, the bias headroom, and the controller in Icarus and in
ngspice):

    make test

The whole check, as CI runs it, is `bash .ci/run`. On a clean clone with 8
cores it took about 16 minutes (948 s in the last run), and the tester at
slow_cold took 414 s of CPU time for its search and four transients (410 to
455 s over the last runs).

## Tools

The project needs `signoff`, the sign-off command installed on this machine:
its last line is the verdict, and only SIGNOFF PASS is signed off. While open
items stand in signoff/pending, the verdict of a good run is SIGNOFF OPEN.
It also needs ngspice 45 with d_cosim and Icarus's ivlng, Icarus Verilog 13,
Tcl 8.6 with tcllib, GNU make, /usr/bin/time and the IHP SG13G2 kit under
$PDK_ROOT.

## Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | one block a file, hand-written SPICE; filter_values.spice is generated by scripts/derive.tcl |
| rtl/ | bitra_ctrl.sv, the trim controller, and its d_cosim wrapper |
| scripts/ | derive.tcl, which sizes the filter on the exact network |
| benches/ | the signoff benches (search, tester, sparam, power), the port-table run for derive.tcl and the detector's own testbench |
| lib/bitra/ | Tcl packages: measurement arithmetic, bench helpers, controller stimulus, nodal solver |
| tests/ | tcltest files; inputs written here are in tests/cases/ |
| layout/ | the Magic Tcl of the drawn core, one file a block, and the KLayout steps for the npn13G2 cells, the resistor layers and the picture |
| signoff/ | the configuration, the locked limits (copied unchanged) and the open items |
| doc/ | the design review table and the design failures met |

## Filter sizing

`make filter` regenerates circuits/filter_values.spice from
tests/cases/derive/design.tcl, and `make ports` first renews the port tables
of tests/cases/derive from AC runs of the stages and of the bank switches.
derive.tcl sizes on the exact network of the reference "Miniaturized Resonator
and Bandpass Filter for Silicon-Based Monolithic Microwave and Millimeter-Wave
Integrated Circuits" (Section II, Fig. 3 and eq. (6) for the zero, eq. (19)
for the first guess), and rejects any design for which the tester's pick is
not the code centred nearest 40 GHz at cap typ, wcs or bcs.

## Core layout

`make layout` draws bitra_core in Magic from the kit's generators and writes
build/layout/bitra_core.gds. The npn13G2 cells come from the kit's KLayout
PCell, and a KLayout step adds the EXTBlock and nSD layers that Magic leaves
out of its poly resistors. The blocks stand in a row from rf_in to rf_out
(stage 1, filter, stage 2, and the detector beside rf_out), each level with
its neighbour's RF port, and the cap sides of the filter are read from
circuits/filter_values.spice at run time. vdd and vcas run on TopMetal1 rails
above the row and vss on one below it, with TopMetal2 drops to each block.
The lumped inductors are not drawn. Their ends are labelled ports of the core.
`make layout-png` renders doc/bitra_core_layout.png from the GDS.

    signoff run signoff/bitra_core.toml --only drc,lvs,pex

At 40 GHz every fF of wiring on the RF nodes moves the passband, so we keep an
eye on it. After `signoff extract signoff/bitra_core.toml bitra_core`,
`make wire-report` prints the extracted capacitance of each RF net to vss and
to every other net above 1 fF. In the filter, each bank's units on the
resonator side share one metal5 plate that stands on a short bus, and C1 and
C2 sit level with that bus, so p1 and p2 are short metal6 straps. Most of what
is left on p1 and p2 is the fringe of the unit bottom plates themselves.
