# Stage 1 layout: inductively degenerated cascode

source [file join [file dirname [info script]] cascode.tcl]

# The core places this block upside down over the first bank, so the tank
# line that leaves Q2's collector upwards here runs down to the bank's feed.
proc bitra_layout::draw_stage1 {values} {
    start_cell bitra_stage1
    set core [cascode {xq1 xq2 xre1 xce1 xcb1 xrcas xccas} 10 0.5]
    set ports [dict create]

    # input DC block left of the bottom row, both plates labelled; Lsh and Lb
    # leave from its lower plate (in_m)
    set block [cap_cmim xcin -72 0 30 30]
    dict set ports rf_in [pin rf_in metal6 -70.4 13 -67.2 18]
    wire metal5 -58 31.0 -54 34
    dict set ports in_m [pin in_m metal5 -58 32 -54 34]

    # Lb and Le land on Q1 itself: base tab below the cell, emitter tab to its left
    lassign [dict get $core base] layer bx1 by1 bx2 by2
    wire metal1 44.2 57.6 46.0 $by2
    dict set ports b1 [pin b1 metal1 44.2 57.6 46.0 58.6]
    lassign [dict get $core emitter] layer ex1 ey1 ex2 ey2
    wire metal2 41.0 [expr {$ey1 + 0.085}] [expr {$ex1 + 0.125}] [expr {$ey2 - 0.07}]
    dict set ports e1 [pin e1 metal2 41.0 [expr {$ey1 + 0.085}] 43.0 [expr {$ey2 - 0.07}]]

    # Ld1 lands on Q2's collector, and the tank line leaves it upwards
    lassign [dict get $core collector] layer cx1 cy1 cx2 cy2
    dict set ports c2 [pin c2 metal6 $cx1 $cy1 $cx2 $cy2]
    set line_x [expr {($cx1 + $cx2) / 2.0}]
    wire metal6 [expr {$line_x - 1.5}] $cy1 [expr {$line_x + 1.5}] 87.0
    dict set ports c2_line [list metal6 [expr {$line_x - 1.5}] 86.0 [expr {$line_x + 1.5}] 87.0]
    plane 44.0 75.0 56.5 87.0 54.8 85.6

    # R1 from the tank node to the tank supply, on a stub right of the collector
    set load [rppd xr1 61.55 78.61 0.5 2.62]
    wire metal6 $cx2 $cy1 62.85 $cy2
    plane 57.8 72.6 64.5 77.8 63.3 72.8
    lassign [dict get $load r2] layer rx1 ry1 rx2 ry2
    via metal2 metal6 61.55 76.0 62.45 76.9
    wire metal2 $rx1 76.5 $rx2 $ry2
    lassign [dict get $load r1] layer rx1 ry1 rx2 ry2
    via metal2 metal6 61.55 82.2 62.45 83.1
    wire metal2 $rx1 $ry1 $rx2 82.5
    dict set ports tap_r1 {metal6 61.55 76.0 62.45 76.9}

    # Tank supply right of the emitter bypass, its plate joined to the bypass
    # plate, so that the tank returns to the emitter's ground beside the pair.
    # Ld1's second pin sits on the corner nearest c2.
    set tank [tank_supply xct1 xrf1 43.0 -21.0 36 75 20 down vtank1]
    lassign [dict get $tank top] layer tx1 ty1 tx2 ty2
    dict set ports vtank1 [pin vtank1 metal6 47.0 [expr {$ty2 - 3.0}] 52.0 $ty2]
    route vtank1 vtank1 ct1 metal6 2.0 5.0 {{cap_cmim {w 36u l 75u} {vtank1 vss} 0 1}}
    dict set ports vdd [dict get $tank vdd]
    bridge 40.0 0.0 44.0 41.2 x xct1 {w 36u l 75u} {vtank1 vss}
    plane 39.5 1.0 44.0 40.5 42.8 1.2

    # R1's far end returns down the right edge to the tank plate
    wire metal6 61.15 81.8 68.5 83.5
    wire metal6 66.8 [expr {$ty2 - 1.0}] 68.5 83.5
    plane 65.3 [expr {$ty2 + 1.2}] 70.0 84.3 68.8 [expr {$ty2 + 1.4}]
    route vtank1 vtank1 r1 metal6 [expr {83.5 - $ty2 + 67.65 - 62.0 + [stack metal2 metal6]}] 1.7 \
        {{rppd {w 0.5u l 2.62u} {c2 vtank1 vss} 1 1}}

    # base return to the cascode decoupling
    route xstage1_q2b xstage1_q2b ccas metal6 [expr {[dict get $core return_length] + [stack metal1 metal6]}] 1.7 \
        {{cap_cmim {w 30u l 30u} {xstage1_q2b vss} 0 1}}

    # bias, return and ground pads
    dict set ports e1_dc [pin e1_dc metal6 2 2 10 10]
    dict set ports vb1 [pin vb1 metal6 -34 2 -26 10]
    dict set ports vcas [pin vcas metal6 {*}[lrange [dict get $core vcas] 1 4]]
    dict set ports vss [pin vss metal6 {*}[lrange [dict get $core vss] 1 4]]
    return $ports
}
