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
     - tests/derive.test (known resonance to 1 %, with the printed form shown
       to fail it).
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
     - The tester's RF window runs on one breakpoint grid for all three codes
       at reltol 1e-5, starts 60 ns after the write (the detector's settling
       time, about five of its 11 ns electrothermal time constants, and more
       than ten of the MSB gate feed), and averages det_p - det_n over whole
       25 ps periods. The picked code is run again at half the grid
       for the resolution, and predicted_mv is printed beside margin_mv. An
       end code is compared with its one real neighbour.
     - tests/measure.test (picks at 0 and 15, equal readings, missing and
       garbled files); the tester at typical; trim_confirm_mismatch on five
       fixed seeds.
   * - 6
     - Five bits at 50 MHz and the update take 120 to 140 ns; with the 40 GHz
       step held throughout, a tester run takes 24 to 30 minutes.
     - high
     - The controller runs at 100 MHz. The write runs with the RF source at
       zero and free steps, the tone starts by a SIN delay after det_en, and
       only an 8 ns window is finely stepped.
     - The tester bench; .ci/run prints the tester's CPU time at slow_cold
       and the run time of the whole CI.
   * - 7
     - With one switch node's rhigh removed, the node still sits at 0 V
       through the off channel, the AC benches barely move and the planned
       fault is not caught.
     - high
     - The circuit fault is one bank's MSB switch gate tied to vss, which the
       AC benches see.
     - Not built yet. The [[fault]] entries come with the layout, and each is
       shown to fail its item with signoff run --only faults before it is
       committed.
