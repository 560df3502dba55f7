# Local tank capacitor of a stage, its feed resistor from vdd and its ground bridge

# The capacitor's lower left corner is at x y. The feed resistor (rppd,
# 0.5 um long, feed_w wide) lies across the plate's lower edge (side down)
# or its upper edge (side up). Its near contact climbs to TopMetal1 and joins
# the top plate, its far contact becomes the vdd pin. The near stack keeps
# 0.6 um from the bottom plate's Metal5 (M5.f, both are wide), and the
# TopMetal1 pads keep 1.74 um apart.
# Returns the plate boxes and the vdd pin.
proc bitra_layout::tank_supply {cap resistor x y w l feed_w side net} {
    set plates [cap_cmim $cap $x $y $w $l]
    lassign [dict get $plates bottom] layer bx1 by1 bx2 by2
    lassign [dict get $plates top] layer tx1 ty1 tx2 ty2
    set x0 [expr {($bx1 + $bx2 - $feed_w) / 2.0}]

    # Magic's rppd of 0.5 um is 1.36 um tall, its contacts 0.005 to 0.375 um
    # from either edge.
    if {$side eq "down"} {
        set y0 [expr {$by1 - 2.8}]
        set feed [rppd $resistor $x0 $y0 $feed_w 0.5]
        lassign [dict get $feed r1] layer - ny1 - ny2
        lassign [dict get $feed r2] layer - fy1 - fy2
        set near [via metal2 metal6 [expr {$x0 + 2.0}] $ny1 [expr {$x0 + $feed_w - 2.0}] [expr {$ny1 + 0.9}]]
        wire metal6 [expr {[lindex $near 0] - 0.4}] [expr {$ny1 + 0.5}] [expr {[lindex $near 2] + 0.4}] [expr {$ty1 + 1.0}]
        set stack_y1 [expr {$ny1 - 0.4 - 1.74 - 0.4 - 3.6}]
        set stack_y2 [expr {$stack_y1 + 3.6}]
        wire metal2 [expr {$x0 + 2.0}] $stack_y1 [expr {$x0 + 6.0}] $fy2
        set strap [expr {$ty1 - ($ny1 + $ny2) / 2.0}]
    } else {
        set y0 [expr {$by2 + 1.4}]
        set feed [rppd $resistor $x0 $y0 $feed_w 0.5]
        lassign [dict get $feed r2] layer - ny1 - ny2
        lassign [dict get $feed r1] layer - fy1 - fy2
        set near [via metal2 metal6 [expr {$x0 + 2.0}] [expr {$ny2 - 0.9}] [expr {$x0 + $feed_w - 2.0}] $ny2]
        wire metal6 [expr {[lindex $near 0] - 0.4}] [expr {$ty2 - 1.0}] [expr {[lindex $near 2] + 0.4}] [expr {$ny2 - 0.5}]
        set stack_y1 [expr {$ny2 + 0.4 + 1.74 + 0.4}]
        set stack_y2 [expr {$stack_y1 + 3.6}]
        wire metal2 [expr {$x0 + 2.0}] $fy1 [expr {$x0 + 6.0}] $stack_y2
        set strap [expr {($ny1 + $ny2) / 2.0 - $ty2}]
    }
    if {[lindex [grow $near 0.16] 1] < $by2 + 0.6 && [lindex [grow $near 0.16] 3] > $by1 - 0.6} {
        error "$resistor: its near via stack meets the bottom plate of $cap"
    }
    set far [via metal2 metal6 [expr {$x0 + 2.0}] $stack_y1 [expr {$x0 + 6.0}] $stack_y2]

    # the extraction lists the feed's vdd end first
    set params [list w ${feed_w}u l 0.5u]
    route $net $net feed metal6 [expr {$strap + 2.0 + [stack metal2 metal6]}] [expr {[lindex $near 2] - [lindex $near 0] + 0.8}] \
        [list [list rppd $params [list vdd $net vss] 1 1]]
    return [dict merge $plates [dict create vdd [list metal6 {*}[grow $far 0.4]]]]
}

# Metal5 between the tank capacitor's bottom plate and the emitter bypass's,
# counted as a vss route from the plate (direction x or y is the way the
# current crosses it, and 2 um into the plate are added)
proc bitra_layout::bridge {x1 y1 x2 y2 direction cap params nets} {
    wire metal5 $x1 $y1 $x2 $y2
    if {$direction eq "x"} {
        set length [expr {$x2 - $x1}]
        set width [expr {$y2 - $y1}]
    } else {
        set length [expr {$y2 - $y1}]
        set width [expr {$x2 - $x1}]
    }
    route vss vss [string range $cap 1 end] metal5 [expr {$length + 2.0}] $width \
        [list [list cap_cmim $params $nets 1 1]]
}
