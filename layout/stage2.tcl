# Stage 2 layout: cascode with an inductive load

# The core places this block over the second bank, so the pair stands at its
# bottom with Q3's base over the bank's feed, the emitter bypass on its left,
# the cascode base decoupling on its right, and the output match on top
# under the detector.
proc bitra_layout::draw_stage2 {values} {
    start_cell bitra_stage2
    set ports [dict create]

    # gain pair, 7 mA
    set low [npn xq3 [expr {45 - 3.35}] [expr {12 - 3.33}] 6]
    set high [npn xq4 [expr {45 - 3.35}] [expr {20.5 - 3.33}] 6]

    # lower collector to upper emitter
    lassign [dict get $low c] layer cx1 cy1 cx2 cy2
    lassign [dict get $high e] layer ex1 ey1 ex2 ey2
    via metal1 metal2 [expr {$cx1 + 0.125}] [expr {$cy1 + 0.08}] [expr {$cx2 - 0.125}] [expr {$cy2 - 0.08}]
    wire metal2 [expr {$cx1 + 0.065}] [expr {$cy1 + 0.02}] [expr {$cx2 - 0.065}] [expr {$ey1 + 0.1}]

    # Ld2 lands on Q4's collector
    lassign [dict get $high c] layer cx1 cy1 cx2 cy2
    via metal1 metal2 [expr {$cx1 + 0.125}] [expr {$cy1 + 0.08}] [expr {$cx2 - 0.125}] [expr {$cy2 - 0.08}]
    wire metal2 [expr {$cx1 + 0.065}] [expr {$cy1 + 0.02}] [expr {$cx2 - 0.065}] 25.5
    via metal2 metal6 44.5 25.0 54.75 26.5
    dict set ports c4 [pin c4 metal6 44.1 24.6 55.15 26.9]

    # output DC block and match just above the collector, rf_out up from its bottom plate
    set match [cap_cmim xcout 48.0 29.0 7.15 7.15]
    wire metal6 48.8 26.5 55.15 30.2
    plane 46.0 25.2 57.4 46.0 56.2 26.0
    route c4 c4 cout metal6 [expr {30.2 - 25.75 + [stack metal2 metal6] + 2.0}] 6.35 \
        {{cap_cmim {w 7.15u l 7.15u} {c4 rf_out} 0 1}}
    wire metal5 49.0 37.0 55.0 41.0
    via metal5 metal6 52.0 39.2 52.9 40.1
    wire metal6 50.45 38.8 54.45 43.0
    dict set ports rf_out [pin rf_out metal6 50.45 42.0 54.45 43.0]
    dict set ports tap_cout {metal6 52.0 39.2 52.9 40.1}

    # tank tuning cap right of the output match, its plate to vss on the plane
    set tune [cap_cmim xctune 58.5 31.0 2.6 2.6]
    lassign [dict get $tune top] layer tx1 ty1 tx2 ty2
    wire metal6 55.0 27.0 [expr {$tx1 + 2.0}] 30.2
    wire metal6 $tx1 27.0 [expr {$tx1 + 2.0}] [expr {$ty1 + 2.0}]
    lassign [dict get $tune bottom] layer bx1 by1 bx2 by2
    wire metal5 [expr {$bx2 - 1.3}] [expr {$by1 - 1.6}] $bx2 $by1
    via metal1 metal5 [expr {$bx2 - 1.1}] [expr {$by1 - 1.4}] [expr {$bx2 - 0.2}] [expr {$by1 - 0.5}]
    plane 57.4 25.2 64.0 37.0 63.0 36.0
    route c4 c4 ctune metal6 [expr {$tx1 + 1.0 - 55.15 + $ty1 + 1.0 - 28.6}] 2.0 \
        {{cap_cmim {w 2.6u l 2.6u} {c4 vss} 0 1}}

    # Filter output into the base from below
    lassign [dict get $low b] layer bx1 by1 bx2 by2
    wire metal1 44.24 5.5 45.96 $by2
    set base_stack [via metal1 metal6 44.65 5.5 45.55 6.4]
    wire metal6 43.6 -2.0 46.6 6.8
    dict set ports b [pin b metal6 44.25 5.1 45.95 6.8]
    dict set ports b_line {metal6 43.6 -2.0 46.6 -1.0}
    plane 40.6 -2.0 43.0 6.0 40.7 -1.8

    # R2 from the base to the mirror feed, the feed on metal3 under the base decoupling
    set feed [rppd xr2 48.5 1.0 1 0.88]
    lassign [dict get $feed r1] layer rx1 ry1 rx2 ry2
    set stack_y [expr {$ry2 + 0.4}]
    via metal2 metal6 48.55 $stack_y 49.45 [expr {$stack_y + 0.9}]
    wire metal2 $rx1 $ry1 $rx2 [expr {$stack_y + 0.9}]
    wire metal6 45.0 [expr {$stack_y - 0.4}] 49.85 [expr {$stack_y + 1.3}]
    route b b r2 metal6 [expr {49.0 - 45.1 + [stack metal2 metal6]}] 1.7 {{rppd {w 1u l 0.88u} {b vb2 vss} 0 1}}
    lassign [dict get $feed r2] layer rx1 ry1 rx2 ry2
    via metal2 metal3 48.8 [expr {$ry1 + 0.05}] 49.2 [expr {$ry2 - 0.05}]
    wire metal3 48.7 [expr {$ry1 - 0.05}] 101.0 [expr {$ry2 + 0.05}]

    # emitter to its bypass on the left, through TopMetal1
    lassign [dict get $low e] layer ex1 ey1 ex2 ey2
    wire metal2 41.0 [expr {$ey1 + 0.085}] [expr {$ex1 + 0.125}] [expr {$ey2 - 0.07}]
    set drop [via metal2 metal6 41.2 [expr {$ey1 + 0.145}] 42.1 [expr {$ey2 - 0.13}]]
    wire metal6 39.0 [expr {[lindex $drop 1] - 0.4}] 42.5 [expr {[lindex $drop 3] + 0.4}]
    set bypass [cap_cmim xce3 -1.0 0 40 40]
    route xstage2_e3 xstage2_e3 ce3 metal6 [expr {($ex1 - 41.65) + [stack metal2 metal6] + 2.0}] 2.0 \
        {{cap_cmim {w 40u l 40u} {xstage2_e3 vss} 0 1}}

    # emitter DC drop above the bypass
    # 14.4 ohm at 7 mA matches the 0.1 V of stage 1, so both stages hang on the one mirror
    set resistor [rppd xre3 5.0 43.5 14 0.51]
    lassign [dict get $resistor r2] layer r2x1 r2y1 r2x2 r2y2
    via metal2 metal6 10.0 [expr {$r2y1 - 1.2}] 12.4 [expr {$r2y1 - 0.3}]
    wire metal2 10.0 [expr {$r2y1 - 1.2}] 12.4 $r2y2
    wire metal6 9.6 38.5 12.8 [expr {$r2y1 + 0.1}]
    # its vss end runs down the bypass's left edge on metal2 to the vss pad
    lassign [dict get $resistor r1] layer r1x1 r1y1 r1x2 r1y2
    wire metal2 -4.4 $r1y1 $r1x2 $r1y2
    wire metal2 -4.4 0.5 -3.3 $r1y2

    # bypass bottom plate out on a tab to the block's vss pad at its lower left corner
    wire metal5 -5.0 0.0 -0.5 2.0
    plane -5.5 -1.5 -0.6 3.5 -5.3 2.3
    set pad [via metal1 metal6 -4.3 0.5 -3.4 1.4]
    dict set ports vss [pin vss metal6 {*}[grow $pad 0.4]]

    # cascode base: resistor feed, then the decoupling right of the pair
    lassign [dict get $high b] layer bx1 by1 bx2 by2
    set base_y [expr {($by1 + $by2) / 2.0}]
    wire metal1 [expr {$bx2 - 0.2}] $by1 59.5 $by2
    via metal1 metal2 58.6 [expr {$base_y - 0.45}] 59.5 [expr {$base_y + 0.45}]
    wire metal2 58.54 [expr {$base_y - 0.45}] 64.45 [expr {$base_y + 0.45}]
    set rcas [rppd xrcas 63.55 [expr {$base_y - 5.0}] 0.5 2]
    lassign [dict get $rcas r1] layer fx1 fy1 fx2 fy2
    wire metal2 $fx1 [expr {$fy1 + 0.05}] $fx2 [expr {$base_y + 0.45}]
    lassign [dict get $rcas r2] layer fx1 fy1 fx2 fy2
    via metal2 metal6 63.55 [expr {$fy1 - 1.0}] 64.45 [expr {$fy1 - 0.1}]
    wire metal2 $fx1 [expr {$fy1 - 1.0}] $fx2 [expr {$fy2 - 0.05}]
    dict set ports vcas [pin vcas metal6 61.0 [expr {$fy1 - 4.0}] 65.0 [expr {$fy1 + 0.3}]]

    # base stopper just outside the cell, then the decoupling right of it
    set stopper [rppd xrbs 59.2 [expr {$base_y + 0.9}] 2 0.5]
    lassign [dict get $stopper r2] layer sx1 sy1 sx2 sy2
    wire metal2 $sx1 [expr {$base_y - 0.45}] $sx2 $sy2
    # The jog to the stopper runs on Metal1 and Metal2 and is counted as
    # TopMetal1 of the smallest width, like the device-end jogs of the other routes.
    route xstage2_q4b xstage2_q4b rbs metal6 [expr {($sx1 + $sx2) / 2.0 - $bx2 + 1.0}] 1.64 \
        {{rppd {w 2u l 0.5u} {xstage2_q4d xstage2_q4b vss} 1 1}}
    lassign [dict get $stopper r1] layer sx1 sy1 sx2 sy2
    via metal2 metal6 [expr {$sx1 + 0.2}] $sy1 [expr {$sx1 + 1.1}] [expr {$sy1 + 0.9}]
    wire metal2 $sx1 $sy1 $sx2 $sy2
    wire metal6 [expr {$sx1 - 0.2}] [expr {$sy1 - 0.4}] 68.6 [expr {$sy1 + 1.3}]
    plane 62.0 [expr {$sy1 - 1.6}] 66.5 [expr {$sy1 + 2.5}] 62.2 [expr {$sy1 + 1.4}]
    set decoupling [cap_cmim xccas 67.0 -2.0 30 30]
    set lower_plate [dict get $decoupling bottom]
    route xstage2_q4d xstage2_q4d ccas metal6 [expr {67.8 - $sx1 + [stack metal2 metal6]}] 1.7 \
        {{cap_cmim {w 30u l 30u} {xstage2_q4d vss} 0 1}}
    # the bottom plates of both decouplings and of the bypass share a metal5 strip
    wire metal5 39.0 -2.0 68.0 0.3
    via metal1 metal5 41.2 -1.9 42.1 -1.0
    wire metal5 97.0 26.2 104.0 29.2

    # mirror feed decoupling right of the base decoupling
    set base_return [cap_cmim xcb2 103.0 -2.0 30 30]
    via metal3 metal6 100.1 [expr {$ry1 - 0.2}] 101.0 [expr {$ry1 + 0.7}]
    wire metal6 99.7 [expr {$ry1 - 0.6}] 104.5 [expr {$ry1 + 1.1}]
    dict set ports vb2 [pin vb2 metal6 110 4 118 12]

    # Tank supply above the emitter bypass, its plate joined to the bypass
    # plate over Re3. Ld2's second pin sits on the corner nearest c4.
    set tank [tank_supply xct2 xrf2 -1.0 46.6 40 50 20 up vtank2]
    lassign [dict get $tank top] layer tx1 ty1 tx2 ty2
    dict set ports vtank2 [pin vtank2 metal6 [expr {$tx2 - 4.0}] $ty1 $tx2 [expr {$ty1 + 3.0}]]
    route vtank2 vtank2 ct2 metal6 2.0 4.0 {{cap_cmim {w 40u l 50u} {vtank2 vss} 0 1}}
    dict set ports vdd.feed [dict get $tank vdd]
    bridge 13.0 40.5 40.2 47.2 y xct2 {w 40u l 50u} {vtank2 vss}
    plane 20.0 41.7 40.0 46.1 38.6 41.9

    # vdd decoupling over the cascode base decoupling, its pin under the
    # detector's supply pin, so that the two share one TopMetal2 drop
    set decoupling [cap_cmim xcdd 65.0 29.5 60 14.6]
    # Its bottom plate and the two below are one vss plate: the 0.3 um
    # between them is filled, because plates wider than 10 um that run side
    # by side over more than 10 um must stand 0.6 um apart (Mn.f).
    lassign $lower_plate layer lx1 ly1 lx2 ly2
    lassign [dict get $decoupling bottom] layer ux1 uy1 ux2 uy2
    wire metal5 $lx1 $ly2 $ux2 $uy1
    lassign [dict get $decoupling top] layer dx1 dy1 dx2 dy2
    dict set ports vdd [pin vdd metal6 93.0 [expr {$dy2 - 4.0}] 97.0 $dy2]

    # the detector stands on the output match's plane
    dict set ports detector_floor {metal1 46.0 45.0 57.4 46.0}
    return $ports
}
