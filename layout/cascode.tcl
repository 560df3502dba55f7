# Cascode floor plan shared by both stages

# The pair stands in the middle row with its bottom row of capacitors below:
# the emitter bypass, the base return and the cascode base decoupling, whose
# bottom plates share one metal5 vss bus. Names holds the instance names
# (lower, upper, re, ce, cb, rcas, ccas) and the emitter resistor's w and l.
# Returns the terminal boxes that the stage routes on from there.
proc bitra_layout::cascode {names re_w re_l} {
    lassign $names lower upper re ce cb rcas ccas
    set right 113.2
    set out [dict create]

    # bottom row
    set bypass [cap_cmim $ce 0 0 40 40]
    set base_return [cap_cmim $cb 46 0 30 30]
    set decoupling [cap_cmim $ccas 82 0 30 30]
    dict set out emitter_cap [dict get $bypass top]
    dict set out base_return [dict get $base_return top]

    # vss bus under the bottom plates
    wire metal5 0 -6 $right 0.5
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

    # cascode base: resistor feed and decoupling
    lassign [dict get $high b] layer bx1 by1 bx2 by2
    wire metal1 [expr {$bx2 - 0.2}] $by1 59.5 $by2
    via metal1 metal2 58.6 68.9 59.5 69.8
    wire metal2 58.54 68.9 68.8 69.8
    set feed [rppd $rcas 63.55 64.39 0.5 2]
    lassign [dict get $feed r1] layer fx1 fy1 fx2 fy2
    wire metal2 $fx1 [expr {$fy1 + 0.05}] $fx2 69.8
    via metal2 metal6 67.9 68.9 68.8 69.8
    wire metal6 67.5 33 69.2 70.2
    wire metal6 67.5 33 86 34.7
    wire metal6 84 29 86 34.7

    # cascode bias pad
    lassign [dict get $feed r2] layer fx1 fy1 fx2 fy2
    via metal2 metal6 63.55 61.5 64.45 62.4
    wire metal2 $fx1 61.5 $fx2 [expr {$fy2 - 0.05}]
    wire metal6 61 58.8 65 62.8
    dict set out vcas [list metal6 61 58.8 65 62.8]

    return $out
}
