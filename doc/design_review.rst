Design review
=============

The plan was reviewed before any circuit design. The reviewers worked concrete
cases through it by hand and reported seven faults, each with its failing case.
The plan was fixed before the circuits were drawn up, and no requirement was
eased. The table keeps the outcome and names the test or run that covers each
fix now. Where a cover is not built yet, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 50 ohm filter (C2 = 40 fF, L1 = 247 pH, L2 = 62 pH, C1 = 47.2 fF, Cp
       from 19.7 to 71.1 fF) spans 43.0 to 37.0 GHz, and S21 at 40 GHz rises
       at every step, so the pick by S21 at 40 GHz runs to the end code
       centred at 37 GHz.
     - high
     - scripts/derive.tcl applies the tester's rule to the whole chain at cap
       typ, wcs and bcs and rejects a design whose pick is not the code centred
       nearest 40 GHz, is an end code, or leaves the centre more than 0.45 GHz
       off. The banks run near coupling saturation (a 95 fF fixed part beside
       19 fF units), so the peak S21 changes by under 2 dB over the range.
     - tests/derive.test (review-1.1 to 1.4 rebuild the failing case and show
       it rejected); the search bench at every corner (code within 1 to 14,
       centre_error_ghz at most 0.6).
   * - 2
     - On a 330 ohm stage 1 tank and the 10 ohm, 61 fF input of Q3, eq. (13)
       peaks at Cp = 12 fF, the bank tunes the wrong way above it, and the
       range shrinks to about 1.5 GHz.
     - high
     - R1 (470 ohm) and R2 (295 ohm) of rppd set the port resistances.
       derive.tcl solves the exact network with the port admittances and stage
       gains from AC runs of the stages (benches/ports.tcl).
     - tests/chain.test: every code's centre in ngspice against derive.tcl,
       within 0.2 GHz at typical (0.068 GHz worst in the run of this
       revision); s21_centre at slow_hot in the search bench.
   * - 3
     - For L1 = L2 = 200 pH, C2 = 30.92 fF and C1 + Cpa = 120 fF, the lower
       root of eq. (19) gives 39.99 GHz and the printed eq. (20) gives
       35.56 GHz.
     - high
     - derive.tcl uses the lower root of eq. (19) as its first guess only and
       sizes on the exact network.
     - tests/filter_forms.test (known resonance to 1 %, with the printed
       form shown to fail it).
   * - 4
     - An sg13_lv_nmos with Q = 10 in a branch adds about four times its unit
       of shunt capacitance, and with every switch off the banks put 62 fF on
       each port.
     - medium
     - Each branch has a unit group on both sides of its switch, so the
       junctions never sit on a port directly. derive.tcl models every bit
       with the pi model of its own switch geometry, gate feed included, from
       one AC run (benches/ports.tcl), and sizes the switch for Q of at least
       10 with the gate at 1.08 V.
     - tests/chain.test at typical. The in-situ run at slow_hot that the
       review asks for is not built yet: it comes with the corners.
   * - 5
     - With the pick centred and neighbours 0.4 GHz away, the nearer
       neighbour reads 0.1 mV below a 10 mV pick, while the node tolerance is
       80 uV at reltol 1e-4; a pick at code 0 written as code - 1 wraps to 15.
     - high
     - The tester's RF window runs at one tolerance for all three codes
       (trapezoidal rule, reltol 7e-7, a step near 0.09 ps), starts 60 ns
       after the write (the detector's settling time, about five of its 11 ns
       electrothermal time constants, and more than ten of the MSB gate feed),
       and averages det_p - det_n over whole 25 ps periods. Where a lead
       lies within the step's reach of an edge of the tie band, the pick and
       that neighbour are run again at half the step, and the change in
       their lead is the bench's resolution. predicted_mv is printed beside
       margin_mv. An end code is compared with its one real neighbour.
     - tests/measure.test (picks at 0 and 15, equal readings, missing and
       garbled files); the tester at typical; trim_confirm_mismatch on five
       fixed seeds.
   * - 6
     - Five bits at 50 MHz and the update take 120 to 140 ns; with the 40 GHz
       step held throughout, a tester run takes 24 to 30 minutes.
     - high
     - The controller runs at 100 MHz. The write runs with the RF source at
       zero and free steps, the tone starts by a SIN delay after det_en, and
       only a 2.5 ns window is finely stepped.
     - The tester bench; .ci/run prints the tester's CPU time at slow_cold
       and the run time of the whole CI (1360 s and 1966 s in the CI run of
       revision 5351acc, with the routes counted, over the 30 minutes that CI
       aims at).
   * - 7
     - With one switch node's rhigh removed, the node still sits at 0 V
       through the off channel, the AC benches barely move and the planned
       fault is not caught.
     - high
     - The circuit fault is one bank's MSB switch gate tied to vss, which the
       AC benches see.
     - The [[fault]] msb_gate_vss in signoff/bitra.toml plants the slip in
       the layout and the schematic of the second bank. signoff run shows
       that spec:trim_centre does not catch it at this revision: the first
       bank's MSB and the spare codes still reach 40 GHz (fast_cold picks end
       code 15 at 0.23 GHz). The model bench does not catch it either,
       because it reads the second bank through the probed stage 2 divider
       (spec:model_s21 at 0.50 dB at most on the patched core). It stands in
       signoff/pending as a miss, and the design is not weakened to catch it.

Second round
------------

The first circuit was then simulated at the four corners and reviewed again,
together with a second reading of the plan. Two cases of that reading (a
neighbour tied with the pick, and the detector state left open in the benches
that judge S21, the centre and stability) held for the plan and for the
circuit, and stand below as findings 8 and 9. The plan was changed for each
finding, and no requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8
     - Two codes centred at 39.8 and 40.2 GHz with equal peaks read the same
       at 40 GHz. On the first circuit the leads were 0.022 dB at slow_hot and
       0.013 dB at fast_cold, and trim_confirm missed at both.
     - high
     - A neighbour within the tie band (0.1 mV, the production reading's
       resolution, stated in the datasheet's trim procedure) is a tie. A tie
       confirms only where the AC search predicts a lead within the band too
       and the neighbour's code meets every trimmed-code row at that corner.
       A neighbour above the pick by more than the band is a miss.
     - tests/measure.test, measure-confirm-1 to -15 (tie and no tie in both
       orders, a tied neighbour that meets and one that misses a row, end
       codes); trim_confirm at every corner and mismatch sample.
   * - 9
     - The search picked with the detector off while the tester reads with
       it on, and sparam never checked K and abs(Delta) in test mode, where
       the follower loads rf_out.
     - high
     - The search and the tester pick with the detector on and measure the
       trimmed figures with it off. sparam runs every code in both states and
       prints the worse value. benches/ports.tcl writes stage 2's tables in
       both states, and derive.tcl picks on the detector-on gains.
     - The search, tester and sparam benches at every corner. The search log
       prints how far the state moves the picked code's centre (0 to 2 MHz
       on the extracted core with its routes in the CI run of revision
       5351acc).
   * - 10
     - At typical a reading fell by about 7 uV/ns through the read window,
       four times the slow_hot margin over the 5 ns average.
     - medium
     - The cause was the detector's own warm-up after det_en (about 11 ns)
       and the MSB gate discharging after the code change (3 to 4.7 ns).
       The tone now starts 60 ns after the write, the detector's settling
       time in the trim procedure.
     - The tester at every corner prints the drift of each reading and each
       lead, and fails a lead that moves by a tenth of the tie band.
   * - 11
     - The codes spanned 3.2 to 3.6 GHz against a 2.97 GHz spread of code 8,
       so fast_cold picked end code 15 and slow_hot had one code above 40 GHz.
     - high
     - derive.tcl asks for a span of at least 1.25 times the mid-code spread
       over the corners plus the extraction allowance, and for every pick
       within codes 2 to 13, schematic and extracted.
     - tests/derive.test, rule-1.8 and rule-1.9; derive.tcl's acceptance at
       the four corners; the search at every corner on the extracted core.
   * - 12
     - derive.tcl judged its rule with the typical port and switch tables
       only, so the design it accepted picked end code 15 at fast_cold.
     - medium
     - benches/ports.tcl writes port and switch tables at the four corners,
       and derive.tcl applies its rule with each, cap_cmim and rhigh scaled.
     - tests/chain.test: the chain in ngspice against derive.tcl within
       0.2 GHz per code at every corner.
   * - 13
     - With the tap capacitor open, det_p - det_n is only the offset, the
       three readings agree, and both neighbours would be ties.
     - high
     - An unpredicted tie is a miss, and the picked reading must exceed the
       reading before the tone, in the same transient, by 5 mV.
     - measure-confirm-9 and measure-confirm-12 (three equal readings at
       offset level); trim_confirm at every corner.
   * - 14
     - A 4.2 GHz span leaves about 0.2 GHz of centring for the extraction.
     - high
     - The extraction allowance is stated in derive.tcl's design file with
       its basis, and the extracted wiring of the filter's nets is read back
       into derive.tcl from the drawn core. The spare codes must balance
       within one code between the extracted slow_hot pick and the schematic
       fast_cold pick.
     - tests/derive.test, rule-1.9 and rule-1.10; derive.tcl's report.
   * - 15
     - derive.tcl picked in the detector-off state, had no minimum lead and
       allowed codes 1 to 14.
     - medium
     - derive.tcl picks on the detector-on gains and judges centres with the
       detector off, allows codes 2 to 13, and a neighbour within 0.05 dB of
       the pick may swap with it, so it must pass too.
     - tests/pick_rule.test, rule-1.4 to rule-1.7; tests/chain.test.
   * - 16
     - A rule on each reading would need a band of 0.35 mV, though a drift
       common to the three transients cancels in every lead.
     - medium
     - Each lead must change by less than a tenth of the band between the
       two halves of the read window, and the bench must resolve a tenth of
       the band. The resolution is the change of the lead over the nearer
       neighbour when both codes are run again at half the time step.
     - measure-confirm-27 to measure-confirm-31; the tester at every corner
       (leads settled within 3.3 uV, resolution 1.0 to 4.9 uV in the CI run
       of revision 5351acc).
   * - 17
     - The MSB step was about one LSB heavier than binary, and widening the
       bank by scaling would push it past 0.5 GHz.
     - low
     - Bits 1 to 3 have their own unit sides, set near binary, and
       derive.tcl rejects any step above 0.5 GHz.
     - tests/derive.test, rule-1.3; derive.tcl's report of every step.
   * - 18
     - The extraction holds capacitance only, and signoff refuses an own
       extraction with an inductor, while the drawn routes were as long as
       the design's inductors (58 um of TopMetal1 from Q2's collector to the
       c2 pin beside the 95 pH Ld1, 24 um of Metal3 to the e1 pin beside the
       20 pH Le). Counted in the schematic, they moved the mid-code centre
       from 42.82 to 40.47 GHz at typ.
     - high
     - Every inductor pin sits on its device terminal. Every RF route is a
       microstrip on TopMetal1 (the banks' lower buses on Metal5) over a
       Metal1 plane tied to vss. The layout writes a route table, and
       lib/bitra/routes.tcl inserts each segment's L and R into the extracted
       netlist in every RF bench. derive.tcl counts the filter's routes in
       its network, and the filter was sized again on them (C2 from 65 to
       75 fF). signoff/pending keeps a 'tool:' row for the missing
       extraction of inductance.
     - tests/routes.test (known line, factor of 2, missing and garbled
       tables, the capacitance against Magic's extraction of one strip);
       tests/palace.test (every layer and width of the table against the
       Palace solver within 3 %); tests/chain.test with the routes; every row
       of signoff/bitra.toml on the extracted core with the routes.
   * - 19
     - With bank 2's MSB trim line on vss (msb_gate_vss), bank 1's MSB and
       the spare codes still put a code near 40 GHz at every corner (fast_cold
       picks end code 15, 0.23 GHz off), so spec:trim_centre passes, though
       code 8 now holds fewer units than code 7 and lies above it.
     - medium
     - The code map is judged on its own. The sparam bench finds every code's
       centre in both detector states on a 0.1 GHz sweep and prints the
       smallest and largest fall from one code to the next. The project's
       rows trim_monotonic (smallest fall at least 0 GHz) and trim_step (largest
       at most 0.5 GHz) hold them at every corner. The entry aimed at
       spec:trim_centre stays, listed in signoff/pending, and msb_gate_vss_map
       aims the same patch at spec:trim_monotonic.
     - measure-map-1 to 6; trim_monotonic and trim_step at every corner;
       msb_gate_vss_map in `signoff run` (see the datasheet's Planted faults).
   * - 20
     - Of the four planted faults, msb_gate_vss was the only slip in a
       circuit, and model_no_degeneration is a slip of the model's parameter
       extraction, where the specification asks for two circuit slips, one
       of which moves a figure of the model.
     - medium
     - emitter_bypass_open leaves stage 1's 2.4 pF emitter bypass out, in the
       schematic and the layout alike, so Re1's 20 ohm sits in series with Le
       at 40 GHz. It is caught by spec:s11 on the transistors, and
       emitter_bypass_open_model aims the same patch at spec:model_s11.
     - emitter_bypass_open and emitter_bypass_open_model in `signoff run`.
   * - 21
     - The mirror's beta helper only sourced current. On a falling iref step
       vbm slewed down on its 50 uA pull-down at about 11 mV/ns and
       undershot by 62 to 64 % of the step at slow_cold and fast_cold, and
       the loop's stability was shown only by a step that slews.
     - medium
     - The helper's pull-down is a 0.45 mA rppd, so it sinks nearly as hard
       as it sources, and a 6 fF capacitor on iref holds the loop's
       crossover at 1.6 to 3.2 GHz, below the HBTs' excess phase. The sink is
       in the bias currents and the supply power.
     - bias-2.1 to 2.4 (both edges at slow_cold and fast_cold, both
       detector states, overshoot 11 to 16 % and settling under 0.5 ns);
       bias-3.1 to 3.4 (Tian probe at the helper's base, phase margin 55.0
       to 63.6 degrees over the four corners); tests/loop.test.
   * - 22
     - The model's IIP3 (-22.2 to -13.6 dBm) came from tanh limits set at
       each stage's bias current, and no two-tone run of the transistors had
       been made to say whether those limits were right.
     - medium
     - `make two-tone` runs the whole circuit on the extracted core with its
       routes at typ and the trimmed centre. It gave -10.74 dBm from the
       third-order slope, 4.8 dB above the model's -15.51 dBm, so each
       stage's tanh limit now comes from a DC sweep of that stage at the
       corner (the limit whose third-order term matches the fitted transfer,
       about 2.3 times the bias current), and the model gives -9.82 dBm at
       typ.
     - The recorded `make two-tone` run and the model bench (datasheet,
       Behavioural model); model-compression-1 to 8.
   * - 23
     - Each 64 um bank was fed in a Z, so at code 0 the current ran the
       bank's width along both buses. With 58 um from Q2 to the c2 pin, the
       two 20 um gaps and 45 um of TopMetal1 to Q3's base, the filter's path
       held about 129 pH at code 8, three times the 40 pH budget.
     - high
     - The fixed Cp hangs from each bank's upper bus at the resonator end,
       where Q2's collector (stage 1 stands upside down over bank 1) and
       Q3's base (stage 2 over bank 2) meet the bus, and bit 3 stands next to
       it. Each bus is a ladder in the route table, one segment between
       neighbouring taps, the longest 16.3 um. The strap from the fixed Cp
       down to the lower bus, 25 um, carries only the switched branches'
       current.
     - The search log's sum on the filter's path at code 0, 27.1 pH; the
       search and sparam benches with the routes at every corner.
   * - 24
     - signoff renumbers every extracted device except an npn13G2 alone on
       its nets, so routes that end on bank units, Cout, R1, R2 or the tap
       would find nothing, and a check of existence alone would put the c4
       inductance on the wrong side of Cout.
     - high
     - A route end is a core port or a device matched by its model, size and
       terminal nets, with the count stated and checked and the moved
       terminal's net checked against the entry's. The tap stays on the
       rf_out port's node, and the route from the tap to Cout belongs to
       rf_out. Stage 1 stands upside down, so the extraction lists R1's ends
       the other way round, and its entry says so.
     - tests/routes.test (a miscounted match, a terminal on another net and a
       second move of one terminal all fail).
   * - 25
     - The route list left out the stages' AC-ground returns. Each cascode
       base ran about 83 um to its decoupling (50 to 60 pH), which turns the
       cascode's real part negative above about 54 GHz, and Q3's emitter ran
       25 um to its bypass.
     - high
     - Each cascode base decoupling stands beside its pair (11 um of route on
       stage 1, 6 plus 13 um on stage 2) and the stage 2 bypass beside Q3
       (9 um), all in the route table. With the routes counted, stage 2's
       abs(S22) still rose above 1 between 100 and 110 GHz (K of -18000 at typ),
       from the inductance of Q3's base line and Q4's base return, so Q4's
       decoupling now sits behind a 100 ohm rppd base stopper, which damps
       the output above 90 GHz and costs no gain at 40 GHz (see Design failures).
     - stability_k and stability_delta of the sparam bench with the routes,
       every code, both detector states, every corner.
   * - 26
     - A transistor two-tone at 1 GHz spacing puts the third-order products
       1.5 GHz from the centre on the passband's slope, and the difference
       tone sees the base bias network far from a short, so its IIP3 would
       differ from the model's for reasons that are not the model's error.
     - medium
     - The transistors run on the model's tones and levels (100 MHz apart
       about the trimmed centre, -40 and -30 dBm and -35 dBm between, 20 ns
       of settling and a 10 ns window).
     - The recorded `make two-tone` run.
   * - 27
     - A 12 dB row on the model's S21 fails only for a slip that costs more
       than about 7 dB at slow_hot, while the stage 1 emitter bypass left
       open costs 1 to 6 dB of S21 and spoils the match.
     - medium
     - The model bench prints the model's own worst S11 from 39 to 41 GHz at
       the trimmed code, and the project's row model_s11 holds it to -8 dB.
       The slip was sized against the margins of the CI run of revision
       b41244c (S11 4.8 dB inside its limit at slow_hot, S21 3.7 dB), and one
       patched model run at typ, on a copy of revision f6cc3aa, confirmed the
       catch before the entries were written: the model's S11 came out at
       -4.78 dB against the transistors' -3.96 dB.
     - model_s11 at every corner; emitter_bypass_open_model in `signoff run`.

Fourth round: the drawn routes and the external inductors
----------------------------------------------------------

The landed routes were read against the kit's interconnect stack, and a few
what-if and mismatch runs were made on the extracted core with its routes. A
second reviewer then checked the changed plan (route loss at 40 GHz, the
external inductors and a centred match) by hand. Eight faults stood. The plan
was changed for each, and no requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - The routes' R was the DC value, 0.63 ohm on the filter's path at code
       0. At 40 GHz a TopMetal1 strip is about four skin depths thick and its
       return runs in the 0.42 um Metal1 plane, so a drawn route has 1.4 to 3
       times its DC resistance. With three times DC, S21 at the trimmed
       centre fell 1.3 dB and NF at slow_hot rose to 4.85 dB.
     - medium
     - Each segment's R is its 40 GHz value for strip and plane, from the
       incremental inductance rule as Pucel, Masse and Hartwig apply it to
       microstrip, taken on the closed-form L' (finding 35 for the
       conductors). The filter path at code 0 now holds 1.05 ohm. The filter
       was sized again with it. What the 40 GHz value costs against R at DC
       is in the datasheet's Design section.
     - tests/routes.test (the slab's DC limit, the square-root rise, Metal5
       at or above DC, the parallel-plate limit, a missing resistivity); the
       search log's R sum; every RF row of signoff/bitra.toml with the routes
       at 40 GHz.
   * - 29
     - Lsh (2 nH) cannot be built for 40 GHz: a 2 nH spiral carries 15 to
       30 fF across its turns and resonates near 20 to 35 GHz. With 10 fF
       across it S11 at typ rose from -14.3 to -11.7 dB, with 20 fF to
       -8.5 dB.
     - high
     - No external inductor exceeds 0.5 nH. The shunt arm moved ahead of Lb
       (finding 33), and the datasheet gives every inductor's minimum
       self-resonance, found with all of them at their minimum at once
       (findings 31 and 32).
     - `make inductor-srf`, recorded in the datasheet; the s11, s11_mismatch
       and noise_figure rows on the new match.
   * - 30
     - The S11 minimum sat at 42.2 GHz at typ and 44.9 GHz at fast_cold, and
       the kit's HBT area mismatch moves Q1's input capacitance, so on a
       fast_cold mismatch sample S11 at 39 GHz was -7.40 dB.
     - high
     - The match was chosen over a grid of Lb, Lsh and Le against S11 from
       39 to 41 GHz on the four corners and five mismatch samples each, with
       .noise at slow_hot (Lb 240 pH, Lsh 500 pH, Le 30 pH). A locked row,
       s11_mismatch, holds it on five samples at every corner.
     - s11_mismatch in CI's signoff run.
   * - 31
     - A minimum self-resonance found at typ for one inductor at a time
       spends a row's whole margin alone and fails at the other corners (a
       part across L1 good at typ pulls slow_hot's code 0 by 2.8 GHz).
     - high
     - The sweep gives every inductor the winding capacitance of its class's
       self-resonance at once and judges every corner and mismatch sample. A
       step also fails where a pick leaves codes 2 to 13 or a centre falls by
       more than the 0.5 GHz that derive.tcl sizes the filter for, so the
       pick stays within codes 2 to 13 for any conforming part.
     - `make inductor-srf` (tests/srf.test for its stepping, fall and pick
       checks), recorded in the datasheet.
   * - 32
     - A sweep of the search bench alone never judged rejection or
       stability: 40 fF across L2 keeps the trimmed rows but takes the zero
       to about 58 GHz and rejection at slow_cold under 25 dB.
     - high
     - Each step runs the search and the sparam benches, so rejection at
       every code and K and abs(Delta) from 1 to 110 GHz are among the rows
       it judges.
     - `make inductor-srf`, recorded.
   * - 33
     - A 0.5 nH shunt arm at Q1's base leaves about 111 - j68 ohm there,
       which no series Lb brings to 50 ohm.
     - medium
     - Lsh sits at in_m, behind the DC block, and returns to the decoupled
       vb1. With Le at 30 pH Q1 shows about 36 - j65 ohm, and Lb and Lsh
       bring that to 50 ohm.
     - s11, s11_mismatch and noise_figure rows.
   * - 34
     - A resistive base feed in place of the shunt arm drops Q1's base
       current outside the mirror loop (a 2 kohm feed pulls stage 1 about
       20 % low at slow_hot) and adds noise.
     - medium
     - No resistive feed: Lsh carries the base current from vb1 with no drop
       worth counting (8.4 ohm for its Q).
     - The search bench's stage currents at every corner (stage 1 5.3 to
       5.9 mA); noise_figure.
   * - 35
     - A thick-strip skin formula spreads rho/delta over both faces and puts
       the 1.30 um Metal5 bus at half its DC resistance, since Metal5 is
       0.94 skin depths thick.
     - medium
     - Each conductor gets the real part of the surface impedance of a slab
       of its own thickness, never below its sheet resistance, and the
       strip's part of R is never below its DC value, because the face by
       face rule still counts the metal of a thin strip twice.
     - tests/routes.test (routes-loss-metal5 and the slab tests).

Fifth round: the supply, the reference and the detector margin
---------------------------------------------------------------

The landed fault set, mirror loop and two-tone were reviewed with the
datasheet and the sign-off logs, with what-if runs on the extracted core
with its routes, and a second review checked the changed plan for the bias
and the macro assembly by calculation alone. Six faults stood against the circuit. The
plan was changed for each, and no requirement was eased. The faults against
the macro assembly (42 to 44) are taken with the drawn bias and the macro.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - The beta-helper mirror put the iref pin at 1.76 to 1.98 V, above vdd
       at every corner, so no PMOS reference on the chip's supply could feed
       it. Fed from such a source, the macro drew 8.96 mW at typ with the pin
       0.09 V below vdd.
     - high
     - A regulated mirror holds the master's collector near 0.9 to 1.0 V.
       Every bench feeds iref from a PMOS current source on the supply
       (benches/reference.spice), and the project's row iref_headroom holds
       vdd less V(iref) at 0.3 V or more.
     - iref_headroom from the power bench at every corner; tests/bias.test
       (bias-1.3 to 1.6 in both detector states, the start-up runs bias-4.1
       to 4.4, the steps bias-2.1 to 2.6 and the loop gain bias-3.1 to 3.4);
       every RF row on the new bias, now the extracted one; bias_overshoot
       in signoff/bitra_bias.toml, on the drawn bias.
   * - 37
     - With the tone 1 dB low, the pick's response at slow_hot was 4.07 mV
       against the tester's 5 mV minimum.
     - high
     - The detector tap is 35 fF and its base feeds 3.3 kohm. The trim
       procedure states the tone's tolerance, and the project's row
       detector_response asks 6.3 mV at -30 dBm.
     - detector_response from the tester at every corner (9.46 mV at
       slow_hot, the least, in the CI run of revision 7affb71).
   * - 38
     - A slower machine ran CI in 1680 s against its 30-minute aim, so one
       more tester-sized run would take it past 30 minutes.
     - medium
     - The new figures ride on benches that already run (the headroom on the
       power bench, the response on the tester), and the bias tests run short
       operating points, AC sweeps and 210 ns steps.
     - The CI time and the tester's CPU at slow_cold that .ci/run prints,
       recorded in the README: 848 s and 463.0 s in the CI run of revision
       7affb71 on a clean clone, and 2221 s in the run that landed it. The
       aim of 30 minutes is missed on the slower run, and the tester's cost
       is what decides it.
   * - 39
     - No follower onto vbm fits under a 1.71 V supply, and a common-source
       NMOS on the master's collector forward-biases its base-collector
       junction.
     - high
     - A PMOS common-source device on vdd drives vbm, and an npn13G2 pair
       compares the master's collector with a 94 % tap of vbm and drives the
       PMOS gate. 1.2 pF with 1 kohm from that gate to iref compensates the
       loop.
     - tests/bias.test bias-3.1 to 3.4: phase margin at every corner in both
       detector states with the reference's output resistance as built, ten
       times it and a tenth of it (78.5 to 87.3 degrees); iref_headroom;
       bias_overshoot on the drawn bias, and the planted fault
       compensation_open, which leaves Cc out and fails it.
   * - 40
     - A diode-connected master fed through MOS mirrors takes the stages'
       base currents out of the reference, and stage 2 would span 5.5 to
       7.6 mA over the corners against plus or minus 12 %.
     - high
     - The regulated mirror's PMOS carries every base current from vdd, and
       a 10 kohm rppd in the master's base lifts vbm where beta is lowest.
     - tests/bias.test bias-1.7 to 1.10 (both stage currents within 12 % at
       every corner); the reference steps bias-2.1 to 2.6; the stage
       currents in the search bench's log (5.45 to 5.95 mA and 6.40 to
       7.55 mA). bias_overshoot and the planted bias fault run on the drawn
       bias in signoff/bitra_bias.toml.
   * - 41
     - Both tanks returned through vdd with no capacitor on it. With 100 pH
       in series with the vdd pin the typ pick ran to code 13 with an NF of
       7.41 dB, and K fell below zero in the passband.
     - high
     - Each tank returns to its own supply node, held at RF ground by a
       local cap_cmim (4 pF and 3 pF) and fed from vdd through 10 ohm; vdd
       has 1.3 pF under the detector. Every RF bench feeds the vdd pin
       through 100 pH, and the capacitors' loops are in the route table.
     - stability_k, stability_delta, trim_centre, trim_monotonic and
       rejection with the pin's 100 pH in every RF bench; `make
       supply-sweep`, recorded in the datasheet.
   * - 42
     - In the assembled macro the switch gates hang on the controller's own
       flip-flops, and an AC run linearises about a DC point that holds no
       written word. As the macro resets it reports code 8, which at slow_hot
       is centred at 38.51 GHz, and never reaches the detector-on state.
     - high
     - The macro bench holds the node that follows Q in each flip-flop of
       the word through 1 kohm from a source at the stored level, because
       ngspice drops nodesets when it falls back to gmin stepping, which
       every operating point of the macro needs. It reads trim[3:0] and
       det_en back at the operating point of every sweep and stops unless
       they equal the word.
     - macro_s21_centre in signoff/bitra_macro.toml at every corner, with
       the word read back at 17 operating points a corner; tests/register.test
       (the tracing from each switch line to its flip-flop and the keepers).
   * - 43
     - The macro needs the flow's GDS and netlist before its sign-off, so the
       flow moves onto CI's serial path, and a fault entry that rebuilds the
       layout would run the flow again in its own copy.
     - medium
     - The flow runs once, early in `make all`. The macro has its own target,
       `make macro`, and the core's and the bias's layout sources leave out
       the macro's files, so the faults that rebuild with `make layout` or
       `make bias-layout` never reach the flow.
     - The build's time and the macro bench's CPU at each corner, printed by
       .ci/run (192 s, and 227.7 to 271.2 s, in the CI run of revision
       fd7530b).
   * - 44
     - At the routes' 75 to 80 ohm, 100 um of stub from the core's ports to
       the macro's edge takes the worst s11_mismatch sample from -10.76 to
       about -8.7 dB.
     - medium
     - rf_in and rf_out run to the core's own edges on 6 um TopMetal1 over a
       Metal1 plane, 50.1 ohm in the route arithmetic at 40 GHz, and the
       macro's pads land on their ends, so the macro adds no stub. The lines
       (10.2 um at the input, 99.95 um from the output match's junction)
       are in the route table.
     - s11 and s11_mismatch with the lines in the route table (-12.58 dB
       and -9.99 dB at worst, slow_hot, in the CI run of revision 95a0a8b);
       macro_s21_centre on the extracted macro with the same table.

Sixth round: the drawn inductors, the modes and the macro's pins
-----------------------------------------------------------------

The plan for the drawn inductors, the power modes and the macro's LEF was
reviewed by calculation, by reading the kit's ORFS platform, and by placing
the controller's routed block as a macro in the kit's stock flow outside the
project. Eight faults stood against it. The three below are taken with the
macro; findings 45 to 49 are taken with the drawn inductors and the modes.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 45
     - The kit's inductor2 PCell puts its two pins w + s apart at the end of
       a 30 um lead pair, while the core's terminal pairs sit 30 to 100 um
       apart, so every part needs a further lead that no solve or route
       table holds. Le at 30 pH is below the PCell's smallest part (about
       33 pH before its leads).
     - high
     - Each part is drawn by the PCell in its own cell and solved with its
       leads, from its pins, and the core is to be redrawn so that each
       part's terminals sit at the PCell's pin spacing beside their devices.
       Le stays lumped until then and is to be drawn as a strip from Q1's
       emitter to its bypass, counted in the route table.
     - `make inductor-cells` (the six cells, Magic's read and the kit's DRC,
       run by every `make test`); `make inductors-em`, whose solves in
       circuits/inductor_solves start at the pins; the s11 rows on the drawn
       parts' models in `make inductor-parts` (doc/inductor_parts.txt). The
       core is not yet redrawn to the pins, and Le is not yet drawn.
   * - 46
     - The self-resonance minimums came from capacitance across each part,
       while a drawn part's capacitance sits mostly from each pin to the
       substrate (about 5 fF at p1 and p2 beside a C1 of 2.2 fF by hand),
       and a new shunt at m1 and m2 enters the zero.
     - high
     - Each part is solved as a two-port over the kit's stack, and its bench
       model (circuits/inductor_parts.spice, written from the solve) carries
       the solved L and the capacitance from each pin to vss and across the
       pins. Every RF bench places these models, so every row judges the
       pin capacitance. Their 20 to 24 fF at in_m took the match off centre,
       so Lb and Lsh are redrawn smaller for a centred match, and Ld2's
       pins tilted the chain's gain, so Ld2 is redrawn at 160 pH.
       derive.tcl takes the resonator's parts into its network, with the
       pin capacitance beside C1 and the shunt at m1 and m2 in the zero.
     - The CI run of revision efee167 (every row of signoff/bitra.toml,
       signoff/bitra_core.toml and signoff/bitra_macro.toml on the parts'
       bench models, as in the CI run of revision a0e1ec1);
       tests/derive.test and tests/filter_network.test (the resonator's Y21
       against a nodal solve, the zero of eq. (6) without pins, a pin acting
       as the same wiring, the zero moving with the pins, C2 solved to
       64 GHz). Open: no point of derive.tcl's search meets its rules on the
       drawn resonator, 420 points searched at random on revision 860a218
       included, because the chain's upper mode near 45 GHz, the short trim
       range and the bank's bus loss stand against it (doc/failures.rst), so
       the filter is still sized on the lumped one (signoff/pending,
       filter_on_parts).
   * - 50
     - A clean-clone CI run took 2385 s against the 30 minutes aimed at. The
       nine tester runs were three quarters of its CPU, and in each the two
       resolution runs at half the step took about 620 s.
     - medium
     - The three readings run first. Only a lead within the time step's
       reach of an edge of the tie band (0.1 mV at a 0.1 ps step, scaled as
       the step squared) sends the pick and that neighbour to the half-step
       run, and the bench's check of the readings refuses a lead that
       needed the run and did not get it. The window, the step and every
       full-step deck are unchanged, so no reading or lead moves.
     - tests/measure.test (the reach and the choice of the leads that the
       step decides, at both edges, in both orders, and garbled inputs); the
       tester's CPU at slow_cold on one machine, held to two cores, 1003.2
       and 1137.4 s on revision 7affb71, 405.8 and 501.8 s with the change
       on the schematic bias, every lead of the nine runs unchanged, and
       498.1 s on the extracted bias of revision fd7530b (0.50 and 0.44); the CI run of revision fd7530b on a clean clone, 1879 s
       with the tester at slow_cold at 587.8 s, on a machine on which the
       tester of revision 7affb71 took 1003.2 to 1137.4 s. The aim of
       30 minutes is missed there by 79 s.
   * - 51
     - The kit's ORFS platform routes from Metal2 to Metal5, so an
       integrator's digital top could not reach logic pins on TopMetal2.
     - medium
     - The logic pins are on Metal4 at the macro's bottom edge, which faces
       the integrator's logic. The RF and supply pins stay on TopMetal2.
     - signoff's lef check in signoff/bitra_macro.toml; the pin table of
       the datasheet, from the LEF that `make macro` reads back.
   * - 52
     - Magic's LEF makes a pin of its net's whole shape. On the controller's
       block cfg_out ran 20 um into the block under its obstruction, and the
       kit's ORFS global router stopped at that pin.
     - medium
     - Each logic pin is a 0.52 by 1.46 um Metal4 rectangle at the macro's
       edge, reached from the controller's pin through Metal5, so its Metal4
       shape is the rectangle alone. `make macro` writes the LEF with Magic
       and reads it back with scripts/lef_pins.tcl, which fails if a logic
       pin is off Metal4 and Metal5, lacks DIRECTION or USE, or reaches
       more than 3 um into the macro.
     - The read-back in `make macro` (every logic pin 1.46 um deep);
       tests/lef_pins.test (a 20 um pin, a missing DIRECTION, a pin on
       TopMetal2, a pin off the edge and a garbled RECT all fail);
       signoff's lef check.

Seventh round: the drawn inductors' solver, parts and models
------------------------------------------------------------

The drawn inductors' solver, models and runs were read against the kit's
PCell, and three parts were solved again with Palace in a scratch copy of the
solver (findings 53 to 55). The plan as changed was then read once more, and
findings 56 to 59 were checked against the PCell's code, the route table and
the recorded solves.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 53
     - The mesh script gave every face at the Metal1 plane's height the PEC
       role before it asked whether the face lay in the window under the IND
       marker, so every part was solved 9.7 um over a solid plane that no
       chip draws. Ld2 read 200 pH at 1 GHz against about 318 pH for the
       closed-form loop of its area, with 26.7 fF a pin.
     - high
     - A face at the plane's height stays open where it lies inside a
       marker's outline, so the plane is ground beyond the marker only.
       The solver is held by a known answer that sees the window, each
       solve's mesh is read back, and every part was solved again and
       redrawn to its value.
     - tests/inductor_em.test: a single turn of 150 um outside at 1 GHz on
       one coarse mesh lands 9.6 % under the closed form (band -15 % to
       +5 %), and a copy patched by tests/faults/closed_window.patch to
       close the window again lands 38.4 % under and fails; the read-back
       finds no PEC triangle inside the marker on the open window and fails
       on the closed one. `make inductors-em` reads back the mesh of every
       recorded solve (doc/inductor_em.txt).
   * - 54
     - The bench models held R = w L / 15 on lossless pin capacitors, while
       Lb's own Q at 40 GHz was 8.8 and Lsh's 7.0 over the closed window, so
       a macro carrying its own parts could miss the noise row that its
       datasheet prints.
     - high
     - The match is changed to need smaller parts: Lb is one turn (w = 8 um,
       d = 57 um, a 45 um paired lead), 128.9 pH at a Q of 18.7, and Lsh one
       turn (w = 8 um, d = 82 um), 164.4 pH at a Q of 26.5, so every part
       reaches the specification's 15 (the lowest is Ld1 at 16.7). A second
       model of each part carries its own solved loss, with the substrate's
       loss at each pin, and `make inductor-parts` runs the search, sparam,
       tester, model and macro benches on it.
     - doc/inductor_em.txt (each part's own Q at 40 GHz, second pin
       grounded); tests/inductor.test (the own model's Q against its
       solve's, the include swap of the built-part run);
       doc/inductor_parts.txt (`make inductor-parts` on revision 2ebf19d,
       every row of the specification met on the parts' own loss).
   * - 55
     - The coupling ladder on the lumped parts found that Ld2 against Lb or
       Lsh tolerates only 0.003, and K falls below 1 at 0.01, where two parts
       side by side couple by a few tenths of a percent.
     - high
     - The circuit is to be made to tolerate 0.01 of either sign between
       every pair, with the nearest pairs solved together at their placed
       distance. Lb and Lsh, which share in_m, are solved together now.
     - Every pair's closed-form coupling at its floor-plan place enters the
       sparam and macro benches (circuits/inductor_couplings.txt, each at
       the worse of its two signs from one run at fast_cold), and with all
       21 in place the sparam bench's K stays above 9.5 at every code and
       corner (9.571 in the CI run of revision a0e1ec1, 9.738 with the
       floor plan's last moves in that of efee167). The joint solve of the redrawn
       Lb and Lsh gives k = -0.0003 at 40 GHz. `make inductor-coupling` on
       revision c73a349 ran every pair at both signs and every corner, with
       the failing ones stepped down to 0.001 (doc/inductor_coupling.txt,
       circuits/inductor_coupling_tolerance.txt, tests/inductor.test), and
       36 of the 42 ladders hold 0.01. The floor plan's coupling check holds
       each placed pair to a third of its tolerance on the solved couplings,
       and passes (tests/floorplan.test, doc/floorplan.txt). Open: Ld2 with
       Lb and Ld1 tolerate 0.003 and Ld2 with Lsh 0.001, so not every pair
       tolerates 0.01 (signoff/pending, inductor_coupling).
   * - 56
     - A PCell's marker is its turn plus 30 um on every side, so L1, L2 and
       Ld1 cannot all sit on terminals within the 40 pH path from Q2's
       collector to Q3's base, and Lb and Lsh cannot both sit on in_m.
     - high
     - L2 sits on m1 and m2. L1 and Ld1 sit at the end of paired leads of
       40 and 25 um, and Lb of 45 um, each solved as part of its part with
       the turn sized net of it. Lsh and Lb each get an in_m terminal,
       joined by a 155 um TopMetal1 link (51.2 pH) that is a planned route.
     - `make floorplan` (run by every `make test`): every pin on its
       terminal, and the path at code 0 36.80 pH against 40 pH (27.06 pH of
       the core's route table and 9.75 pH of planned routes);
       tests/floorplan.test; the parts' solves with their leads. The in_m
       link is not yet in the route table or any bench. Open: the plan
       cannot hold the bank as drawn, and on a plan drawn again around the
       cells the resonator has one free side for both L1 and L2
       (doc/failures.rst, "The parts cannot be placed on the bank as drawn").
   * - 57
     - At one diameter apart two markers overlap, which the kit's LVS deck
       merges into one region with no inductor, and with the markers
       touching the loops couple by up to 0.0096.
     - medium
     - The floor plan states each pair's marker clearance (65 um of vss
       plane between Ld2 and Lsh, 55 um between Ld2 and Lb, 25 um for Ld1
       with Lb and Ld2 with L1 and Ld1, 20 um for the rest), keeps 20 um of
       plane beyond every marker, and holds the macro within 0.40 mm^2.
     - `make floorplan`: no markers overlap, every clearance met (the
       tightest 20.24 um against 20), the macro 0.3950 mm^2;
       tests/floorplan.test (overlap, a pair too close in both orders, area
       and path over their limits, missing and garbled inputs).
   * - 58
     - The bench model's Q, measured with the second pin grounded, was 10.2
       for Ld2 and 13.5 to 14.6 for the others, because the pin capacitance
       lifts the apparent L and the loss with it, and the tester, model and
       macro benches never saw a built part.
     - medium
     - Each bench model is fitted over 1 to 110 GHz, and its series R is set
       so that its own Q at 40 GHz, second pin grounded, is exactly 15. The
       model file states each fit's worst error in the two-port admittances
       over the band. A pi cannot follow a part past its self-resonance, so
       Lb, Ld2 and Lsh are fitted below theirs and miss by 49 %, 21 % and
       159 % at 110 GHz, which stays open.
     - tests/inductor.test (Q of exactly 15, each model held to its solve
       from 1 to 110 GHz, a factor of 2, missing and garbled solves);
       `make check-inductor-models`; the redrawn Lb, Lsh and Ld2 resonate
       above 100 GHz and their fits miss their solves by 9.7 %, 12.8 % and
       11.0 % at 110 GHz. `make inductor-parts` on revision 2ebf19d runs the
       search, sparam, tester, model and macro benches on the parts' own
       models at every corner and sample of the rows
       (doc/inductor_parts.txt).
   * - 59
     - The clean-clone CI run of revision c5166ff took 1920 s against 1800 s,
       and the macro bench spends 7 to 9 s in gmin stepping at each of its 17
       operating points.
     - medium
     - The new tests run one frequency on one coarse mesh and state their
       CPU: the known-answer turn and its patched copy take about 48 and
       32 s of CPU side by side (the CI run of 16a14f2), and the floor plan's own steps about 15 s.
       The macro bench is to start every code's operating point from one
       converged point of the controller.
     - The CPU figures that CI prints, and the README's CI record. The macro
       bench starts every code's operating point from values composed from
       two converged reference points, with no gmin stepping, and runs
       the codes in one ngspice session with start elements that alter can
       move. In the CI run of revision caa12b2 it is within the
       search at typ, slow_cold and slow_hot and 3.1 s over it at fast_cold
       (the README's macro bench table). Open: three recorded sets of
       trials on how and where the references are solved show that this
       design cannot come within the search at fast_cold
       (doc/failures.rst, signoff/pending, macro_bench_time).

Eighth round: the trim on the drawn parts
-----------------------------------------

The circuit on the drawn parts was read from the CI run of revision 64492c9
(the search bench's code tables at every corner and sample, the sparam
bench's two-ports and the tester's logs), with further mismatch samples at
typ (findings 60 to 62). The plan as changed was then checked against the
route table, the sparam data and the recorded failures (findings 63 to 67),
and the pairs of parts were solved together at their floor-plan places
(finding 68).

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 60
     - At typ on sample 7 code 8 peaks 0.30 dB over code 7 and steps only
       0.205 GHz, so the tester keeps code 8 while code 6 lies 0.027 GHz
       from 40 GHz, and trim_centre_mismatch reads 0.583 GHz. The lower bits
       lose more of their coupling on their switches and on the longer
       ladder paths of the Metal5 p1 and p2 buses.
     - high
     - Every bank bus runs on TopMetal1 3 um wide, each bit's switch has its
       own finger width from derive.tcl's balance on the network, and the
       loss that held the upper mode under sits in a Metal5 strap that every
       switched code shares.
     - The code_step row and trim_centre and trim_centre_mismatch at every
       corner and sample. The MSB pair went from 1.10 to 1.43 dB/GHz to
       0.11 to 0.21 (search bench, revision 7a98e0e). The CI run of
       revision 58e853d gives the trimmed centre at every corner and
       sample (the datasheet's table of rows on the drawn parts). Open:
       four typ samples lie over the 0.3 GHz aim (signoff/pending,
       trim_centre_aim).
   * - 61
     - Every code from 3 up has a second peak at 43.5 to 48.5 GHz, 0.7 to
       3 dB under the main one, where K has its least, and it blocks
       derive.tcl on the drawn resonator.
     - high
     - The upper_mode row of the sparam bench. Stage 2's tank is tuned into
       the band by 10 fF at c4, which lets derive.tcl size the filter on the
       drawn resonator. 20 fF held the mode 3.56 dB down but put the
       trimmed centre 0.53 GHz off on a typ sample.
     - tests/upper_mode.test; the upper_mode row. Open: missed at every
       corner in the CI run of revision 58e853d, with three attempts
       recorded (signoff/attempts, signoff/pending).
   * - 62
     - circuits/filter_values.spice was sized on the lumped L1 and L2 while
       every bench ran the drawn parts, and the chain test against
       derive.tcl was a listed miss.
     - medium
     - derive.tcl sizes the filter on the drawn L1 and L2 models with their
       pin capacitances (C2 solved for the zero at 73.8 fF), and its output
       is what every bench runs.
     - tests/derive.test, tests/chain.test (off the listed misses, within
       0.08 GHz of the network at every code and corner), `make
       check-filter` in CI.
   * - 63
     - With p1 and p2 as low in loss as c2 the switched part's series R
       still differs by 0.64 ohm between codes 7 and 8, and in the network
       the step keeps 0.07 dB with every route at zero.
     - high
     - derive.tcl's per-bit network counts each bit's switch and its
       ladder path on both buses, and balances the finger widths against
       them (1.0, 1.16, 0.92 and 0.84 of bit 0's finger).
     - tests/filter_network.test and tests/derive.test (per-bit ladder
       paths, branch Q of every bit, the balance), the code_step row.
   * - 64
     - With a 0.34 GHz step and 0.70 dB/GHz^2 of curvature a peak
       difference D between neighbours lets the pick land s/2 + D/(2 a s)
       off, so 0.3 GHz needs D under about 0.06 dB.
     - high
     - The code_step row of the search bench (largest peak change per GHz
       of centre step between neighbours, codes 1 to 14, both detector
       states), and derive.tcl predicts each code's peak and the pick
       error at every corner.
     - tests/code_steps.test; the code_step row. Open: missed at every
       corner in the CI run of revision 58e853d, because the peak now rises
       evenly with the code with stage 2 tuned into the band; three
       attempts are recorded (signoff/attempts, signoff/pending).
   * - 65
     - Removing the upper mode raises the worst K by about 2 at most, so it
       cannot buy the coupling tolerance.
     - high
     - The coupling is met by the placement: the nearest pairs are solved
       together and each holds a third of its tolerance.
     - The group solves in circuits/inductor_groups and the floor plan's
       coupling check, which passes on the solved figures. K is at least
       54.2 at every code with every solved coupling (the CI run of
       revision 58e853d).
   * - 66
     - The named levers spend trim range, chain slope and noise that the
       design does not have.
     - high
     - Each lever was costed in the picks on every sample, the code steps,
       NF and S21 at slow_hot and the upper mode before one was chosen.
     - doc/failures.rst (the upper mode notes, with the table of levers and
       the two sizes of stage 2's tuning).
   * - 67
     - The core's redraw around the parts' terminals can move the p1, p2,
       c2 and b routes that set the MSB step.
     - medium
     - The bank and its buses are to be drawn on the floor plan's terminal
       places, where c2 and p1 sit at opposite ends of the bottom bar.
     - Open: neither the floor plan nor a plan of the seven kit PCells
       drawn again around the cells holds the bank as drawn with L1 and L2
       on the resonator (doc/failures.rst, "The parts cannot be placed on
       the bank as drawn"; signoff/pending, bank_floorplan). The bank stays
       as drawn in the present core, where the code_step row and the trim
       rows judge it.
   * - 68
     - The free-space closed form overstates the placed couplings by 2.6 to
       24 times, because the vss plane beyond each marker carries each
       loop's image current.
     - medium
     - Every pair whose closed form exceeds a tenth of its tolerance is
       solved together at its floor-plan place, and the solved k at 40 GHz
       replaces the closed form in the benches and the floor plan's check.
       Lb moved 20 um from Ld1, and a vss guard wall stands between L2 and
       the Le strip, which coupled by +0.0068.
     - tests/floorplan.test and tests/inductor_em.test (the pair rule, the
       record reader, the guard); circuits/inductor_groups/mesh.txt (Lb
       with Ld1 on a finer mesh, within 0.2 %); the floor plan's coupling
       check on the tolerances of `make inductor-coupling` on revision
       c73a349. Of the clearances, only Ld2 with L1 could shrink to the
       20 um default on a solve at that distance (doc/failures.rst).
