# Stage 1 cascode floor plan

# The pair stands in the middle row over the bottom row of capacitors, the
# emitter bypass and the base return, whose bottom plates share one metal5
# vss bus. The cascode base decoupling stands left of the pair, its top plate
# level with the upper base, so that the AC return of the cascode base is a
# few um long. Names holds the instance names (lower, upper, re, ce, cb,
# rcas, ccas) and the emitter resistor's w and l. Returns the terminal boxes
# that the stage routes on from there.
proc bitra_layout::cascode {names re_w re_l} {
    lassign $names lower upper re ce cb rcas ccas
    set right 65.5
    set out [dict create]

    # bottom row, the base return left of the bypass
    set bypass [cap_cmim $ce 0 0 40 40]
    set base_return [cap_cmim $cb -36 0 30 30]
    dict set out emitter_cap [dict get $bypass top]
    dict set out base_return [dict get $base_return top]

    # vss bus under the bottom plates
    wire metal5 -36 -6 43.5 0.5
    via metal5 metal6 20.5 -5.5 23.5 -2.5
    dict set out vss [list metal6 20.1 -5.9 23.9 -2.1]
    via metal1 metal5 42 -5.4 43 -4.4
    ptap 44.5 -5.4 45.5 -4.4
    wire metal1 42 -5.4 45.5 -4.4
    wire metal2 42 -5.4 43 46

    # emitter resistor between the bypass top plate and vss
    set resistor [rppd $re 10 44 $re_w $re_l]
    lassign [dict get $resistor r2] layer r2x1 r2y1 r2x2 r2y2
    lassign [dict get $resistor r1] layer r1x1 r1y1 r1x2 r1y2
    via metal2 metal6 14 42.6 16.4 43.5
    wire metal2 14 43 16.4 $r2y2
    wire metal6 13.6 40 16.8 43.9
    wire metal2 $r1x1 $r1y1 43 $r1y2

    # gain pair
    set low [npn $lower [expr {45 - 3.35}] [expr {62 - 3.33}] 6]
    set high [npn $upper [expr {45 - 3.35}] [expr {70.5 - 3.33}] 6]
    dict set out base [dict get $low b]
    dict set out emitter [dict get $low e]

    # lower collector to upper emitter
    lassign [dict get $low c] layer cx1 cy1 cx2 cy2
    lassign [dict get $high e] layer ex1 ey1 ex2 ey2
    via metal1 metal2 [expr {$cx1 + 0.125}] [expr {$cy1 + 0.08}] \
        [expr {$cx2 - 0.125}] [expr {$cy2 - 0.08}]
    wire metal2 [expr {$cx1 + 0.065}] [expr {$cy1 + 0.02}] \
        [expr {$cx2 - 0.065}] [expr {$ey1 + 0.1}]

    # upper collector up to metal6
    lassign [dict get $high c] layer cx1 cy1 cx2 cy2
    via metal1 metal2 [expr {$cx1 + 0.125}] [expr {$cy1 + 0.08}] \
        [expr {$cx2 - 0.125}] [expr {$cy2 - 0.08}]
    wire metal2 [expr {$cx1 + 0.065}] [expr {$cy1 + 0.02}] \
        [expr {$cx2 - 0.065}] 75.5
    via metal2 metal6 44.5 75.0 54.75 76.5
    dict set out collector [list metal6 44.1 74.6 55.15 76.9]

    # cascode base: resistor feed on the right
    lassign [dict get $high b] layer bx1 by1 bx2 by2
    wire metal1 [expr {$bx2 - 0.2}] $by1 59.5 $by2
    via metal1 metal2 58.6 68.9 59.5 69.8
    wire metal2 58.54 68.9 64.45 69.8
    set feed [rppd $rcas 63.55 64.39 0.5 2]
    lassign [dict get $feed r1] layer fx1 fy1 fx2 fy2
    wire metal2 $fx1 [expr {$fy1 + 0.05}] $fx2 69.8

    # cascode bias pad
    lassign [dict get $feed r2] layer fx1 fy1 fx2 fy2
    via metal2 metal6 63.55 61.5 64.45 62.4
    wire metal2 $fx1 61.5 $fx2 [expr {$fy2 - 0.05}]
    wire metal6 61 58.8 65 62.8
    dict set out vcas [list metal6 61 58.8 65 62.8]

    # base decoupling left of the pair, bottom plate to a vss plane below it.
    # The base leaves the bar's end on metal1 and climbs to the top plate just
    # outside the cell.
    set base_y [expr {($by1 + $by2) / 2.0}]
    set decoupling [cap_cmim $ccas 7.5 47.5 30 30]
    wire metal1 39.4 $by1 [expr {$bx1 + 0.2}] $by2
    via metal1 metal6 39.5 [expr {$base_y - 0.45}] 40.4 [expr {$base_y + 0.45}]
    wire metal6 37.0 [expr {$base_y - 0.85}] 40.8 [expr {$base_y + 0.85}]
    set return_length [expr {$bx1 - 37.9}]
    set plane_x {0.3 39.0}
    lassign $plane_x px1 px2
    plane $px1 47.0 $px2 78.5 [expr {$px1 + 0.5}] 47.2

    # the plane joins the vss bus past the bypass's left edge
    paint_box metal1 {-3.5 -5.4 -2.5 48.0}
    paint_box metal1 [list -3.5 47.0 $px1 48.0]
    via metal1 metal5 -3.45 -5.35 -2.55 -4.45
    lassign [dict get $decoupling bottom] layer dx1 dy1 dx2 dy2
    via metal1 metal5 [expr {$dx1 + 0.1}] [expr {$dy1 + 0.1}] [expr {$dx1 + 1.0}] [expr {$dy1 + 1.0}]
    dict set out decoupling [dict get $decoupling top]
    dict set out return_length $return_length
    dict set out right $right
    return $out
}
