# Stage 2 layout: cascode with an inductive load

source [file join [file dirname [info script]] cascode.tcl]

proc bitra_layout::draw_stage2 {values} {
    start_cell bitra_stage2
    set core [cascode {xq3 xq4 xre3 xce3 xcb2 xrcas xccas} 14 0.51]
    set ports [dict create]

    # filter output into the base
    wire metal6 0 55.8 51 58.2
    dict set ports b [pin b metal6 0 55.8 3 58.2]
    lassign [dict get $core base] layer bx1 by1 bx2 by2
    via metal1 metal6 44.3 56.2 45.9 57.8
    wire metal1 44.24 57.5 45.96 $by2

    # R2 from the base to the mirror feed
    set feed [rppd xr2 49.3 48.95 1 0.88]
    lassign [dict get $feed r1] layer rx1 ry1 rx2 ry2
    via metal2 metal6 49.55 52.5 50.45 53.4
    wire metal2 $rx1 $ry1 $rx2 52.6
    wire metal6 49.15 52.1 50.85 56
    lassign [dict get $feed r2] layer rx1 ry1 rx2 ry2
    via metal2 metal6 49.55 46.5 50.45 47.4
    wire metal2 $rx1 47.3 $rx2 $ry2
    wire metal6 49.15 29 50.85 47.8

    # emitter down to the bypass, under the base feed
    lassign [dict get $core emitter] layer ex1 ey1 ex2 ey2
    wire metal2 38.5 [expr {$ey1 + 0.085}] [expr {$ex1 + 0.125}] [expr {$ey2 - 0.07}]
    via metal2 metal4 38.6 [expr {$ey1 + 0.145}] 39.9 [expr {$ey2 - 0.13}]
    wire metal4 38.54 43.24 39.96 [expr {$ey2 - 0.07}]
    via metal4 metal6 38.6 43.3 39.9 44.6
    wire metal6 38.2 40 40.3 45

    # output DC block and match, tank node on the top plate
    set match [cap_cmim xcout 100 71.6 7.15 7.15]
    lassign [dict get $match top] layer tx1 ty1 tx2 ty2
    wire metal6 44.1 74.6 [expr {$tx1 + 1.2}] 76.9
    dict set ports c4 [pin c4 metal6 80 74.6 84 76.9]
    lassign [dict get $match bottom] layer mx1 my1 mx2 my2
    wire metal5 [expr {$mx2 - 0.3}] 74 113.2 77.5
    via metal5 metal6 110.5 74.3 112.7 77.2
    dict set ports rf_out [pin rf_out metal6 110.1 73.9 113.1 77.6]

    # supply, bias, return and ground pads
    dict set ports vdd [pin vdd metal6 54 81.8 58 85.8]
    dict set ports vb2 [pin vb2 metal6 52 2 60 10]
    dict set ports vcas [pin vcas metal6 {*}[lrange [dict get $core vcas] 1 4]]
    dict set ports vss [pin vss metal6 {*}[lrange [dict get $core vss] 1 4]]
    return $ports
}
