# Stage 1 layout: inductively degenerated cascode

source [file join [file dirname [info script]] cascode.tcl]

proc bitra_layout::draw_stage1 {values} {
    start_cell bitra_stage1
    set core [cascode {xq1 xq2 xre1 xce1 xcb1 xrcas xccas} 10 0.5]
    set ports [dict create]

    # input DC block, left of the pair
    set block [cap_cmim xcin 0 50 30 30]
    dict set ports rf_in [pin rf_in metal6 0.8 63 4 68]
    wire metal5 10 80.5 14 84
    dict set ports in_m [pin in_m metal5 10 82 14 84]

    # base and emitter up to the inductor ports
    lassign [dict get $core base] layer bx1 by1 bx2 by2
    wire metal1 44.2 57.6 46.0 $by2
    via metal1 metal3 44.3 57.7 45.9 58.6
    wire metal3 36 57.7 45.9 58.6
    wire metal3 36 57.7 37 84
    dict set ports b1 [pin b1 metal3 36 82 37 84]
    lassign [dict get $core emitter] layer ex1 ey1 ex2 ey2
    wire metal2 38.5 [expr {$ey1 + 0.085}] [expr {$ex1 + 0.125}] [expr {$ey2 - 0.07}]
    via metal2 metal3 38.6 [expr {$ey1 + 0.145}] 39.6 [expr {$ey2 - 0.13}]
    wire metal3 38.54 [expr {$ey1 + 0.085}] 39.66 84
    dict set ports e1 [pin e1 metal3 38.6 82 39.6 84]

    # tank node out to the filter side
    wire metal6 44.1 74.6 113.2 76.9
    dict set ports c2 [pin c2 metal6 110 74.6 113.2 76.9]

    # R1 from the tank node to vdd
    set load [rppd xr1 61.3 78.61 1 1.56]
    lassign [dict get $load r2] layer rx1 ry1 rx2 ry2
    via metal2 metal6 61.55 76.0 62.45 76.9
    wire metal2 $rx1 76.5 $rx2 $ry2
    lassign [dict get $load r1] layer rx1 ry1 rx2 ry2
    via metal2 metal6 61.55 82.2 62.45 83.1
    wire metal2 $rx1 $ry1 $rx2 82.5
    wire metal6 54 81.8 62.85 83.5
    dict set ports vdd [pin vdd metal6 54 81.8 58 85.8]

    # bias, return and ground pads
    dict set ports e1_dc [pin e1_dc metal6 2 2 10 10]
    dict set ports vb1 [pin vb1 metal6 48 2 56 10]
    dict set ports vcas [pin vcas metal6 {*}[lrange [dict get $core vcas] 1 4]]
    dict set ports vss [pin vss metal6 {*}[lrange [dict get $core vss] 1 4]]
    return $ports
}
