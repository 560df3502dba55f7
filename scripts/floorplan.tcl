#!/usr/bin/env tclsh
# Floor plan of bitra_macro with its drawn inductors: placement, checks and coupling

package require Tcl 8.6

namespace eval floorplan {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    lappend ::auto_path [file join $root lib]
    package require json
    package require bitra::routes 1.0
    package require bitra::bench 1.0
    package require bitra::inductor 1.0

    # Marker clearance in um of vss plane that each pair's coupling needs
    # (design review, findings 55 and 57); every other pair needs the default.
    # Ld2 with L1 needs only the default, since solved together at 20 um they
    # hold a third of their tolerance (doc/failures.rst, the clearance note).
    variable clearances {ld2 lsh 65.0 ld2 lb 55.0 ld1 lb 25.0 ld2 ld1 25.0}
    variable default_clearance 20.0

    # Every part is solved with this much plane beyond its marker, so the
    # plane stays inside the macro and off the blocks that have no plane
    variable plane_margin 20.0
    variable blocks {core bias ctrl decap}
    variable planeless {bias ctrl decap}

    # A guard carries TopMetal2, so it keeps the kit's TopMetal2 width and
    # space (TM2.a, TM2.b)
    variable guard_width 2.0
    variable guard_space 2.0

    variable path_limit_ph 40.0
    variable area_limit_um2 400000.0

    # Each pair is placed at a third of the coupling it tolerates at most,
    # because the ladder finds each tolerance with that pair alone, and the
    # couplings of every pair add up in the chip
    variable coupling_share [expr {1.0 / 3.0}]

    # A pair whose closed form exceeds a tenth of its tolerance is solved
    # together in Palace at its places, and its solved k at this frequency
    # stands for the closed form. The closed form leaves out the vss plane,
    # which carries each loop's image and lowers the coupling 2.6 to 24 times.
    variable solve_share 0.1
    variable solve_ghz 40.0

    variable tolerance 0.005
    variable pi [expr {acos(-1.0)}]
}

proc floorplan::Fail {message} {
    return -code error -errorcode {BITRA FLOORPLAN} "floorplan: $message"
}

proc floorplan::Read {path} {
    if {![file readable $path]} {
        Fail "$path is not readable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc floorplan::Write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc floorplan::Numbers {where names values} {
    foreach name $names value $values {
        if {![string is double -strict $value]} {
            Fail "$where: $name \"$value\" is not a number"
        }
    }
}

# Placement table
#
#   macro x1 y1 x2 y2
#   block NAME x1 y1 x2 y2            (the core may take several boxes)
#   terminal LABEL NODE x y
#   part NAME x y ROTATION LEAD
#   route NET FROM TO LAYER LENGTH WIDTH HEIGHT
#   guard PART x1 y1 x2 y2            (a vss wall solved with that part)

proc floorplan::read_plan {path} {
    variable blocks
    set plan [dict create macro {} blocks {} terminals {} parts {} routes {} guards {}]
    set number 0
    foreach line [split [Read $path] \n] {
        incr number
        set text [string trim [lindex [split $line #] 0]]
        if {$text eq ""} {
            continue
        }
        set where "$path line $number"
        if {[catch {llength $text} count]} {
            Fail "$where: cannot read \"$text\""
        }
        set words $text
        set kind [lindex $words 0]
        set fields [dict create macro 5 block 6 terminal 5 part 6 route 8 guard 6]
        if {![dict exists $fields $kind]} {
            Fail "$where: unknown line \"$kind\" (macro, block, terminal, part, route or guard)"
        }
        if {$count != [dict get $fields $kind]} {
            Fail "$where: a $kind line has [expr {[dict get $fields $kind] - 1}] fields, found [expr {$count - 1}]"
        }
        switch -- $kind {
            macro {
                if {[dict get $plan macro] ne ""} {
                    Fail "$where: a second macro line"
                }
                set box [lrange $words 1 4]
                Numbers $where {x1 y1 x2 y2} $box
                dict set plan macro [Box $where $box]
            }
            block {
                set name [lindex $words 1]
                if {$name ni $blocks} {
                    Fail "$where: unknown block $name (known: [join $blocks {, }])"
                }
                set box [lrange $words 2 5]
                Numbers $where {x1 y1 x2 y2} $box
                set boxes [expr {[dict exists $plan blocks $name] ? [dict get $plan blocks $name] : {}}]
                lappend boxes [Box $where $box]
                dict set plan blocks $name $boxes
            }
            terminal {
                lassign [lrange $words 1 end] label node x y
                Numbers $where {x y} [list $x $y]
                if {[dict exists $plan terminals $label]} {
                    Fail "$where: terminal $label twice"
                }
                dict set plan terminals $label [dict create node $node x $x y $y]
            }
            part {
                lassign [lrange $words 1 end] name x y rotation lead
                Numbers $where {x y rotation lead} [list $x $y $rotation $lead]
                if {[dict exists $plan parts $name]} {
                    Fail "$where: part $name placed twice"
                }
                if {$rotation ni {0 90 180 270}} {
                    Fail "$where: rotation $rotation of $name is not 0, 90, 180 or 270"
                }
                if {$lead < 0} {
                    Fail "$where: lead $lead of $name is negative"
                }
                dict set plan parts $name [dict create x $x y $y rotation $rotation lead $lead]
            }
            route {
                lassign [lrange $words 1 end] net from to layer length width height
                Numbers $where {length width height} [list $length $width $height]
                foreach {name value} [list length $length width $width] {
                    if {$value <= 0} {
                        Fail "$where: route $name $value is not positive"
                    }
                }
                if {[catch {bitra::routes::plane_height $layer} expected]} {
                    Fail "$where: $expected"
                }
                if {abs($height - $expected) > 0.01} {
                    Fail "$where: height $height um differs from the kit's $layer at [format %.3f $expected] um"
                }
                dict lappend plan routes [dict create net $net from $from to $to layer $layer \
                    length $length width $width height $height]
            }
            guard {
                set name [lindex $words 1]
                set box [lrange $words 2 5]
                Numbers $where {x1 y1 x2 y2} $box
                set boxes [expr {[dict exists $plan guards $name] ? [dict get $plan guards $name] : {}}]
                dict set plan guards $name [lappend boxes [Box $where $box]]
            }
        }
    }
    foreach name [dict keys [dict get $plan guards]] {
        if {![dict exists $plan parts $name]} {
            Fail "$path gives a guard to $name, which it does not place"
        }
    }
    if {[dict get $plan macro] eq ""} {
        Fail "$path has no macro line"
    }
    foreach name $blocks {
        if {![dict exists $plan blocks $name]} {
            Fail "$path places no $name block"
        }
    }
    return $plan
}

proc floorplan::Box {where box} {
    lassign $box x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        Fail "$where: box $box is empty"
    }
    return $box
}

# Part table
proc floorplan::read_table {path} {
    if {[catch {bitra::inductor::read_table $path} table]} {
        Fail $table
    }
    return $table
}

# The table with the plan's leads, for drawing the parts that the plan
# gives another lead than the table does. Returns those parts' names.
proc floorplan::scratch_table {table_path plan out} {
    set table [read_table $table_path]
    Covered $table $plan
    set lines {}
    set redraw {}
    foreach line [split [string trimright [Read $table_path] \n] \n] {
        set words [lindex [split $line #] 0]
        if {[string trim $words] eq ""} {
            lappend lines $line
            continue
        }
        set name [lindex $words 0]
        set lead [dict get $plan parts $name lead]
        if {$lead != [dict get $table $name lead]} {
            lappend redraw $name
        }
        lappend lines [join [lreplace $words end end [format %g $lead]] "  "]
    }
    Write $out [join $lines \n]\n
    return $redraw
}

proc floorplan::Covered {table plan} {
    foreach name [dict keys $table] {
        if {![dict exists $plan parts $name]} {
            Fail "the plan places no part $name of the part table"
        }
    }
    foreach name [dict keys [dict get $plan parts]] {
        if {![dict exists $table $name]} {
            Fail "the plan places $name, which the part table does not list"
        }
    }
}

# A drawn part as layout/inductors.py writes it, held to its table row
proc floorplan::load_part {path name row} {
    if {[catch {json::json2dict [Read $path]} record]} {
        Fail "$path is not a part record: $record"
    }
    foreach key {name kind nodes w d lead pins shapes} {
        if {![dict exists $record $key]} {
            Fail "$path has no $key"
        }
    }
    set keys {kind w d lead}
    if {[dict get $row kind] eq "pcell"} {
        lappend keys s turns
    }
    foreach key $keys {
        set drawn [dict get $record $key]
        set wanted [dict get $row $key]
        if {$key eq "kind" ? $drawn ne $wanted : abs($drawn - $wanted) > 1e-6} {
            Fail "$path was drawn with $key $drawn where the table asks $wanted: draw the parts again"
        }
    }
    if {[dict get $record name] ne $name || [dict get $record nodes] ne [dict get $row nodes]} {
        Fail "$path is not part $name on [dict get $row nodes]"
    }
    set pins {}
    foreach pin [dict get $record pins] {
        lassign [dict get $pin box] x1 y1 x2 y2
        lappend pins [dict create node [dict get $pin node] x [expr {($x1 + $x2) / 2.0}] \
            y [expr {($y1 + $y2) / 2.0}]]
    }
    if {[llength $pins] != 2} {
        Fail "$path has [llength $pins] pins, not 2"
    }
    set metal [Polygons $path [dict get $record shapes topmetal2]]
    set markers [Polygons $path [dict get $record shapes ind]]
    if {[dict get $row kind] eq "pcell"} {
        if {[llength $markers] != 1} {
            Fail "$path has [llength $markers] IND markers, not 1"
        }
        set marker [lindex $markers 0]
    } else {
        if {[llength $markers] != 0} {
            Fail "$path is a strip with an IND marker"
        }
        set marker {}
    }
    dict merge $row [dict create name $name metal $metal marker $marker pins $pins]
}

proc floorplan::Polygons {path shapes} {
    lmap shape $shapes {
        set points {}
        foreach point $shape {
            if {[llength $point] != 2} {
                Fail "$path holds a point \"$point\" that is not x y"
            }
            Numbers $path {x y} $point
            lappend points {*}$point
        }
        if {[llength $points] < 6} {
            Fail "$path holds a polygon of fewer than three points"
        }
        set points
    }
}

# Geometry
#
# Polygons are flat lists x1 y1 x2 y2 ..., boxes x1 y1 x2 y2. A part turns
# counterclockwise about its origin, then moves to its place.

proc floorplan::turn {rotation x y} {
    switch -- [expr {int($rotation)}] {
        0 {list $x $y}
        90 {list [expr {-$y}] $x}
        180 {list [expr {-$x}] [expr {-$y}]}
        270 {list $y [expr {-$x}]}
    }
}

proc floorplan::move {polygon rotation dx dy} {
    set moved {}
    foreach {x y} $polygon {
        lassign [turn $rotation $x $y] u v
        lappend moved [expr {$u + $dx}] [expr {$v + $dy}]
    }
    return $moved
}

proc floorplan::box_polygon {box} {
    lassign $box x1 y1 x2 y2
    list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2
}

proc floorplan::bounds {polygons} {
    set x1 Inf
    set y1 Inf
    set x2 -Inf
    set y2 -Inf
    foreach polygon $polygons {
        foreach {x y} $polygon {
            set x1 [expr {min($x1, $x)}]
            set y1 [expr {min($y1, $y)}]
            set x2 [expr {max($x2, $x)}]
            set y2 [expr {max($y2, $y)}]
        }
    }
    list $x1 $y1 $x2 $y2
}

proc floorplan::Edges {polygon} {
    set edges {}
    set count [llength $polygon]
    for {set i 0} {$i < $count} {incr i 2} {
        set j [expr {($i + 2) % $count}]
        lappend edges [list {*}[lrange $polygon $i $i+1] {*}[lrange $polygon $j $j+1]]
    }
    return $edges
}

proc floorplan::PointSegment {px py edge} {
    lassign $edge ax ay bx by
    set dx [expr {$bx - $ax}]
    set dy [expr {$by - $ay}]
    set length2 [expr {$dx * $dx + $dy * $dy}]
    set t [expr {$length2 > 0 ? (($px - $ax) * $dx + ($py - $ay) * $dy) / $length2 : 0.0}]
    set t [expr {max(0.0, min(1.0, $t))}]
    expr {hypot($px - $ax - $t * $dx, $py - $ay - $t * $dy)}
}

proc floorplan::Cross {ax ay bx by cx cy} {
    expr {($bx - $ax) * ($cy - $ay) - ($by - $ay) * ($cx - $ax)}
}

# Segments that cross or touch
proc floorplan::Meet {first second} {
    lassign $first ax ay bx by
    lassign $second cx cy dx dy
    set d1 [Cross $cx $cy $dx $dy $ax $ay]
    set d2 [Cross $cx $cy $dx $dy $bx $by]
    set d3 [Cross $ax $ay $bx $by $cx $cy]
    set d4 [Cross $ax $ay $bx $by $dx $dy]
    if {(($d1 > 0 && $d2 < 0) || ($d1 < 0 && $d2 > 0)) && (($d3 > 0 && $d4 < 0) || ($d3 < 0 && $d4 > 0))} {
        return 1
    }
    foreach {px py edge} [list $ax $ay $second $bx $by $second $cx $cy $first $dx $dy $first] {
        if {[PointSegment $px $py $edge] < 1e-9} {
            return 1
        }
    }
    return 0
}

# 1 inside, 0 on the boundary, -1 outside
proc floorplan::Where {px py polygon} {
    set inside 0
    foreach edge [Edges $polygon] {
        if {[PointSegment $px $py $edge] < 1e-9} {
            return 0
        }
        lassign $edge ax ay bx by
        if {($ay > $py) != ($by > $py)} {
            set x [expr {$ax + ($py - $ay) * ($bx - $ax) / ($by - $ay)}]
            if {$x > $px} {
                set inside [expr {!$inside}]
            }
        }
    }
    expr {$inside ? 1 : -1}
}

# Smallest distance between two polygons, 0 where they touch or overlap
proc floorplan::distance {first second} {
    set edges1 [Edges $first]
    set edges2 [Edges $second]
    foreach a $edges1 {
        foreach b $edges2 {
            if {[Meet $a $b]} {
                return 0.0
            }
        }
    }
    foreach {polygon other} [list $first $second $second $first] {
        if {[Where {*}[lrange $polygon 0 1] $other] >= 0} {
            return 0.0
        }
    }
    set best Inf
    foreach a $edges1 {
        foreach b $edges2 {
            foreach {px py edge} [list {*}[lrange $a 0 1] $b {*}[lrange $a 2 3] $b \
                    {*}[lrange $b 0 1] $a {*}[lrange $b 2 3] $a] {
                set best [expr {min($best, [PointSegment $px $py $edge])}]
            }
        }
    }
    return $best
}

# Gap of the bounding boxes, a lower bound of the distance
proc floorplan::gap {first second} {
    lassign [bounds [list $first]] ax1 ay1 ax2 ay2
    lassign [bounds [list $second]] bx1 by1 bx2 by2
    set dx [expr {max(0.0, $bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max(0.0, $by1 - $ay2, $ay1 - $by2)}]
    expr {hypot($dx, $dy)}
}

# Whether two convex polygons share area: no axis of either edge set
# separates them. Polygons that only touch share none.
proc floorplan::overlap {first second} {
    foreach polygon [list $first $second] {
        foreach edge [Edges $polygon] {
            lassign $edge ax ay bx by
            set nx [expr {$ay - $by}]
            set ny [expr {$bx - $ax}]
            set norm [expr {hypot($nx, $ny)}]
            if {$norm == 0} {
                continue
            }
            set spans {}
            foreach shape [list $first $second] {
                set low Inf
                set high -Inf
                foreach {x y} $shape {
                    set p [expr {($x * $nx + $y * $ny) / $norm}]
                    set low [expr {min($low, $p)}]
                    set high [expr {max($high, $p)}]
                }
                lappend spans $low $high
            }
            lassign $spans low1 high1 low2 high2
            if {$high1 <= $low2 + 1e-9 || $high2 <= $low1 + 1e-9} {
                return 0
            }
        }
    }
    return 1
}

# Clearance of a polygon inside a box, negative outside
proc floorplan::inset {polygon box} {
    lassign $box x1 y1 x2 y2
    set best Inf
    foreach {x y} $polygon {
        set best [expr {min($best, $x - $x1, $x2 - $x, $y - $y1, $y2 - $y)}]
    }
    return $best
}

# Point on the outline of a union of boxes
proc floorplan::on_outline {x y boxes} {
    set step 0.01
    if {![InBoxes $x $y $boxes]} {
        return 0
    }
    foreach {dx dy} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
        if {![InBoxes [expr {$x + $dx * $step}] [expr {$y + $dy * $step}] $boxes]} {
            return 1
        }
    }
    return 0
}

proc floorplan::InBoxes {x y boxes} {
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        if {$x >= $x1 - 1e-9 && $x <= $x2 + 1e-9 && $y >= $y1 - 1e-9 && $y <= $y2 + 1e-9} {
            return 1
        }
    }
    return 0
}

# Centreline loop of a single turn, in the part's frame
#
# The turn is the PCell's regular octagon of inner width d across its flats,
# so its centreline is the octagon of width d + w, centred in the marker.
# Each lead runs from its pin straight up to the bottom flat. The loop
# starts at the first pin, goes round away from the gap and closes across
# the pins, so its current flows from the first node to the second.

proc floorplan::centreline {part} {
    variable pi
    set name [dict get $part name]
    if {[dict get $part turns] != 1} {
        Fail "$name has [dict get $part turns] turns, and only a single turn's centreline is drawn"
    }
    lassign [bounds [list [dict get $part marker]]] mx1 my1 mx2 my2
    set w [dict get $part w]
    set d [dict get $part d]
    set size [expr {$my2 - $my1}]
    if {abs($size - ($d + 2.0 * $w + 60.0)) > 0.1 || abs(($mx2 - $mx1) - $size) > 0.1} {
        Fail "the marker of $name is [format %.2f $size] um across, not its turn plus 30 um on every side"
    }
    set cx [expr {($mx1 + $mx2) / 2.0}]
    set cy [expr {($my1 + $my2) / 2.0}]
    set half [expr {($d + $w) / 2.0}]
    set flat [expr {$half * tan($pi / 8.0)}]
    set bottom [expr {$cy - $half}]

    lassign [dict get $part pins] first second
    set xa [dict get $first x]
    set xb [dict get $second x]
    set side [expr {$xa < $xb ? 1 : -1}]
    set round [list [expr {$cx - $side * $flat}] $bottom \
        [expr {$cx - $side * $half}] [expr {$cy - $flat}] \
        [expr {$cx - $side * $half}] [expr {$cy + $flat}] \
        [expr {$cx - $side * $flat}] [expr {$cy + $half}] \
        [expr {$cx + $side * $flat}] [expr {$cy + $half}] \
        [expr {$cx + $side * $half}] [expr {$cy + $flat}] \
        [expr {$cx + $side * $half}] [expr {$cy - $flat}] \
        [expr {$cx + $side * $flat}] $bottom]
    list $xa [dict get $first y] $xa $bottom {*}$round $xb $bottom $xb [dict get $second y]
}

# Neumann integral of two closed filament loops in free space
#
# Loops are flat lists of x y z points in um, closed from the last point to
# the first. For each pair of straight segments the integral along the
# second is done in closed form (an arcsinh) and along the first by
# Gauss-Legendre on pieces no longer than the two segments lie apart, which
# keeps a loop against its own copy a GMD away accurate. Returns pH.

namespace eval floorplan {
    variable gauss {-0.8611363115940526 0.3478548451374538 -0.3399810435848563 0.6521451548625461
        0.3399810435848563 0.6521451548625461 0.8611363115940526 0.3478548451374538}
}

proc floorplan::Segments {loop} {
    set count [llength $loop]
    if {$count < 9 || $count % 3} {
        Fail "a loop needs at least three x y z points"
    }
    set segments {}
    for {set i 0} {$i < $count} {incr i 3} {
        set j [expr {($i + 3) % $count}]
        lassign [lrange $loop $i $i+2] ax ay az
        lassign [lrange $loop $j $j+2] bx by bz
        set length [expr {sqrt(($bx - $ax) ** 2 + ($by - $ay) ** 2 + ($bz - $az) ** 2)}]
        if {$length < 1e-9} {
            continue
        }
        lappend segments [list $ax $ay $az [expr {($bx - $ax) / $length}] [expr {($by - $ay) / $length}] \
            [expr {($bz - $az) / $length}] $length]
    }
    return $segments
}

# Integral of 1/|p - q| with q along a segment
proc floorplan::Along {px py pz segment} {
    lassign $segment ax ay az tx ty tz length
    set rx [expr {$px - $ax}]
    set ry [expr {$py - $ay}]
    set rz [expr {$pz - $az}]
    set c [expr {$rx * $tx + $ry * $ty + $rz * $tz}]
    set b2 [expr {max(0.0, $rx * $rx + $ry * $ry + $rz * $rz - $c * $c)}]
    set rest [expr {$length - $c}]
    if {$b2 < 1e-18 * $length * $length} {
        if {$c < 0} {
            return [expr {log($rest / -$c)}]
        }
        if {$rest < 0} {
            return [expr {log($c / -$rest)}]
        }
        Fail "a filament meets another segment, so their mutual inductance is not finite"
    }
    set far [expr {sqrt($rest * $rest + $b2)}]
    set near [expr {sqrt($c * $c + $b2)}]
    set upper [expr {$rest >= 0 ? $rest + $far : $b2 / ($far - $rest)}]
    set lower [expr {$c <= 0 ? $near - $c : $b2 / ($near + $c)}]
    expr {log($upper / $lower)}
}

proc floorplan::Apart {first second} {
    lassign $first ax ay az ux uy uz la
    lassign $second bx by bz vx vy vz lb
    set best Inf
    foreach {px py pz segment} [list $ax $ay $az $second \
            [expr {$ax + $la * $ux}] [expr {$ay + $la * $uy}] [expr {$az + $la * $uz}] $second \
            $bx $by $bz $first \
            [expr {$bx + $lb * $vx}] [expr {$by + $lb * $vy}] [expr {$bz + $lb * $vz}] $first] {
        lassign $segment sx sy sz tx ty tz length
        set t [expr {max(0.0, min($length, ($px - $sx) * $tx + ($py - $sy) * $ty + ($pz - $sz) * $tz))}]
        set best [expr {min($best, sqrt(($px - $sx - $t * $tx) ** 2 + ($py - $sy - $t * $ty) ** 2 \
            + ($pz - $sz - $t * $tz) ** 2))}]
    }
    return $best
}

proc floorplan::mutual {first second} {
    variable gauss
    set sum 0.0
    set outer [Segments $first]
    set inner [Segments $second]
    foreach a $outer {
        lassign $a ax ay az ux uy uz length
        foreach b $inner {
            set dot [expr {$ux * [lindex $b 3] + $uy * [lindex $b 4] + $uz * [lindex $b 5]}]
            if {abs($dot) < 1e-12} {
                continue
            }
            set apart [expr {max([Apart $a $b], 1e-3)}]
            set pieces [expr {min(400, max(1, int(ceil($length / $apart))))}]
            set piece [expr {$length / $pieces}]
            set integral 0.0
            for {set k 0} {$k < $pieces} {incr k} {
                set middle [expr {($k + 0.5) * $piece}]
                foreach {node weight} $gauss {
                    set s [expr {$middle + 0.5 * $piece * $node}]
                    set integral [expr {$integral + $weight * [Along [expr {$ax + $s * $ux}] \
                        [expr {$ay + $s * $uy}] [expr {$az + $s * $uz}] $b]}]
                }
            }
            set sum [expr {$sum + $dot * 0.5 * $piece * $integral}]
        }
    }
    # mu0 / 4 pi is 1e-7 H/m, the lengths are um, and 1e-7 * 1e-6 H is 0.1 pH
    expr {0.1 * $sum}
}

# Self inductance of a strip's centreline: the loop against its own copy
# one geometric mean distance away, 0.2235 (w + t) for a w by t section,
# moved along the normal of the loop's plane
proc floorplan::self {loop width thickness {normal {0.0 0.0 1.0}}} {
    set gmd [expr {0.2235 * ($width + $thickness)}]
    lassign $normal nx ny nz
    set copy {}
    foreach {x y z} $loop {
        lappend copy [expr {$x + $gmd * $nx}] [expr {$y + $gmd * $ny}] [expr {$z + $gmd * $nz}]
    }
    mutual $loop $copy
}

# A strip over the vss plane returns its current in the plane under it,
# which we take as the strip's image. Its loop is the strip from the first
# pin to the second at the turns' height and the image at depth below,
# closed at both ends through the plane. The loop stands upright, so its
# copy a GMD away moves sideways.
proc floorplan::strip_loop {part depth} {
    lassign [dict get $part pins] first second
    set xa [dict get $first x]
    set ya [dict get $first y]
    set xb [dict get $second x]
    set yb [dict get $second y]
    set length [expr {hypot($xb - $xa, $yb - $ya)}]
    if {$length < 1e-6} {
        Fail "the pins of [dict get $part name] lie on one another"
    }
    set normal [list [expr {($ya - $yb) / $length}] [expr {($xb - $xa) / $length}] 0.0]
    list [list $xa $ya 0.0 $xb $yb 0.0 $xb $yb [expr {-$depth}] $xa $ya [expr {-$depth}]] $normal
}

proc floorplan::flat_loop {polygon} {
    set loop {}
    foreach {x y} $polygon {
        lappend loop $x $y 0.0
    }
    return $loop
}

# Placed parts

proc floorplan::place {part placement} {
    dict with placement {}
    set placed [dict create name [dict get $part name] kind [dict get $part kind] \
        x $x y $y rotation $rotation lead $lead w [dict get $part w] nodes [dict get $part nodes] \
        drawing [drawn [dict merge $part [dict create lead $lead]]]]
    dict set placed metal [lmap polygon [dict get $part metal] {move $polygon $rotation $x $y}]
    dict set placed pins [lmap pin [dict get $part pins] {
        lassign [move [list [dict get $pin x] [dict get $pin y]] $rotation $x $y] px py
        dict create node [dict get $pin node] x $px y $py
    }]
    if {[dict get $part kind] eq "pcell"} {
        set marker [move [dict get $part marker] $rotation $x $y]
        dict set placed marker $marker
        dict set placed outline $marker
        dict set placed loop [flat_loop [move [centreline $part] $rotation $x $y]]
    } else {
        dict set placed marker {}
        dict set placed outline [box_polygon [bounds [dict get $placed metal]]]
    }
    return $placed
}

proc floorplan::need {first second} {
    variable clearances
    variable default_clearance
    foreach {a b clearance} $clearances {
        if {($a eq $first && $b eq $second) || ($a eq $second && $b eq $first)} {
            return $clearance
        }
    }
    return $default_clearance
}

# Checks

proc floorplan::Check {name lines faults} {
    dict create name $name pass [expr {[llength $faults] == 0}] lines $lines faults $faults
}

proc floorplan::F {value} {
    format %.2f $value
}

proc floorplan::check_pins {placed plan} {
    variable tolerance
    set terminals [dict get $plan terminals]
    set core [dict get $plan blocks core]
    set lines {}
    set faults {}
    set used [dict create]
    foreach name [dict keys $placed] {
        foreach pin [dict get $placed $name pins] {
            set node [dict get $pin node]
            set px [dict get $pin x]
            set py [dict get $pin y]
            set found {}
            dict for {label terminal} $terminals {
                if {[dict get $terminal node] eq $node
                        && hypot([dict get $terminal x] - $px, [dict get $terminal y] - $py) <= $tolerance} {
                    lappend found $label
                }
            }
            if {[llength $found] != 1} {
                lappend faults "$name pin $node at ([F $px], [F $py]) lands on [llength $found] terminals of $node, not one"
                continue
            }
            set label [lindex $found 0]
            dict lappend used $label $name
            lappend lines "$name $node on terminal $label at ([F $px], [F $py])"
        }
    }
    dict for {label terminal} $terminals {
        set users [expr {[dict exists $used $label] ? [dict get $used $label] : {}}]
        if {[llength $users] != 1} {
            lappend faults "terminal $label carries [llength $users] pins ([join $users {, }]), not one"
        }
        if {![on_outline [dict get $terminal x] [dict get $terminal y] $core]} {
            lappend faults "terminal $label at ([F [dict get $terminal x]], [F [dict get $terminal y]]) is not on the core's outline"
        }
    }
    Check pins $lines $faults
}

# Every unordered pair of names once, each pair and the pairs in name order
proc floorplan::Pairs {names} {
    set names [lsort $names]
    set pairs {}
    foreach a $names {
        foreach b $names {
            if {[string compare $a $b] < 0} {
                lappend pairs [list $a $b]
            }
        }
    }
    return $pairs
}

proc floorplan::check_markers {placed} {
    set lines {}
    set faults {}
    foreach pair [Pairs [dict keys $placed]] {
        lassign $pair a b
        set ma [dict get $placed $a marker]
        set mb [dict get $placed $b marker]
        if {$ma eq "" || $mb eq ""} {
            continue
        }
        if {[distance $ma $mb] <= 0} {
            lappend faults "the IND markers of $a and $b overlap or touch"
        }
    }
    if {$faults eq ""} {
        lappend lines "no two IND markers overlap or touch"
    }
    Check markers $lines $faults
}

proc floorplan::pair_clearances {placed} {
    lmap pair [Pairs [dict keys $placed]] {
        lassign $pair a b
        list $a $b [distance [dict get $placed $a outline] [dict get $placed $b outline]] [need $a $b]
    }
}

proc floorplan::check_clearances {pairs} {
    set lines {}
    set faults {}
    foreach pair $pairs {
        lassign $pair a b clearance need
        lappend lines [format "%-4s %-4s %8.2f um, needs %5.1f" $a $b $clearance $need]
        if {$clearance < $need - 1e-9} {
            lappend faults "$a and $b have [F $clearance] um of plane between them, and their pair needs [F $need] um"
        }
    }
    Check clearances $lines $faults
}

proc floorplan::check_blocks {placed plan} {
    variable planeless
    variable plane_margin
    set macro [dict get $plan macro]
    set lines {}
    set faults {}
    dict for {name part} $placed {
        set marker [dict get $part marker]
        if {$marker ne ""} {
            dict for {block boxes} [dict get $plan blocks] {
                foreach box $boxes {
                    if {[overlap $marker [box_polygon $box]]} {
                        lappend faults "the IND marker of $name overlaps the $block outline"
                    }
                }
            }
            set edge [inset $marker $macro]
            set nearest [list $edge "the macro's edge"]
            foreach block $planeless {
                foreach box [dict get $plan blocks $block] {
                    set outline [box_polygon $box]
                    if {[gap $marker $outline] >= [lindex $nearest 0]} {
                        continue
                    }
                    set apart [distance $marker $outline]
                    if {$apart < [lindex $nearest 0]} {
                        set nearest [list $apart "the $block outline"]
                    }
                }
            }
            lassign $nearest plane what
            lappend lines [format "%-4s plane %7.2f um beyond its marker, to %s" $name $plane $what]
            if {$plane < $plane_margin - 1e-9} {
                lappend faults "the vss plane runs [F $plane] um beyond the marker of $name to $what, under [F $plane_margin] um"
            }
        }
        foreach polygon [dict get $part metal] {
            if {[inset $polygon $macro] < -1e-9} {
                lappend faults "TopMetal2 of $name runs outside the macro"
            }
            foreach block $planeless {
                foreach box [dict get $plan blocks $block] {
                    set outline [box_polygon $box]
                    if {[gap $polygon $outline] <= 0 && [distance $polygon $outline] <= 0} {
                        lappend faults "TopMetal2 of $name touches the $block outline"
                    }
                }
            }
        }
    }
    Check blocks $lines $faults
}

# A guard is a vss wall of the via stack from the Metal1 plane to TopMetal2.
# It stands on the plane, off the blocks and outside every marker, and keeps
# the TopMetal2 space to every part's metal.
proc floorplan::check_guards {placed plan} {
    variable guard_width
    variable guard_space
    set macro [dict get $plan macro]
    set lines {}
    set faults {}
    dict for {name boxes} [dict get $plan guards] {
        foreach box $boxes {
            lassign $box x1 y1 x2 y2
            set outline [box_polygon $box]
            set what "the guard of $name at ([F $x1], [F $y1]) to ([F $x2], [F $y2])"
            if {min($x2 - $x1, $y2 - $y1) < $guard_width - 1e-9} {
                lappend faults "$what is narrower than [F $guard_width] um"
            }
            if {[inset $outline $macro] < -1e-9} {
                lappend faults "$what runs outside the macro"
            }
            dict for {block block_boxes} [dict get $plan blocks] {
                foreach block_box $block_boxes {
                    if {[overlap $outline [box_polygon $block_box]]} {
                        lappend faults "$what lies on the $block outline, where there is no plane"
                    }
                }
            }
            set nearest {}
            dict for {other part} $placed {
                set marker [dict get $part marker]
                if {$marker ne "" && [distance $outline $marker] <= 0} {
                    lappend faults "$what overlaps or touches the IND marker of $other"
                }
                foreach polygon [dict get $part metal] {
                    set apart [distance $outline $polygon]
                    if {$apart < $guard_space - 1e-9} {
                        lappend faults "$what lies [F $apart] um from the TopMetal2 of $other, under [F $guard_space] um"
                    }
                    if {$nearest eq "" || $apart < [lindex $nearest 0]} {
                        set nearest [list $apart $other]
                    }
                }
            }
            lappend lines [format "%-4s guard %.2f x %.2f um, %.2f um from the TopMetal2 of %s" $name \
                [expr {$x2 - $x1}] [expr {$y2 - $y1}] {*}$nearest]
        }
    }
    if {![llength $lines]} {
        lappend lines "the plan draws no guard"
    }
    Check guards $lines $faults
}

proc floorplan::route_segments {plan} {
    set entries [dict get $plan routes]
    if {$entries eq ""} {
        return {}
    }
    bitra::routes::segments $entries
}

proc floorplan::check_routes {segments plan} {
    variable tolerance
    set terminals [dict get $plan terminals]
    set lines {}
    set faults {}
    set joined [dict create]
    foreach segment $segments {
        dict with segment {}
        lappend lines [format "%-6s %-10s to %-10s %s %7.2f um x %5.2f um  L %6.2f pH  R %6.3f ohm at 40 GHz" \
            $net $from $to $layer $length $width [expr {$l * 1e12}] $r]
        set ends {}
        foreach end [list $from $to] {
            if {[dict exists $terminals $end]} {
                if {[dict get $terminals $end node] ne $net} {
                    lappend faults "route $net ends on terminal $end of node [dict get $terminals $end node]"
                }
                lappend ends $end
            }
        }
        if {[llength $ends] == 2} {
            lassign $ends a b
            set reach [expr {abs([dict get $terminals $a x] - [dict get $terminals $b x]) \
                + abs([dict get $terminals $a y] - [dict get $terminals $b y])}]
            if {$length < $reach - $tolerance} {
                lappend faults "route $net from $a to $b is [F $length] um, shorter than the [F $reach] um between them"
            }
            dict lappend joined $a $b
            dict lappend joined $b $a
        }
    }

    # The terminals of one node are joined through planned routes
    set nodes [dict create]
    dict for {label terminal} $terminals {
        dict lappend nodes [dict get $terminal node] $label
    }
    dict for {node labels} $nodes {
        if {[llength $labels] < 2} {
            continue
        }
        set reached [list [lindex $labels 0]]
        set queue $reached
        while {$queue ne ""} {
            set queue [lassign $queue label]
            if {[dict exists $joined $label]} {
                foreach next [dict get $joined $label] {
                    if {$next ni $reached} {
                        lappend reached $next
                        lappend queue $next
                    }
                }
            }
        }
        foreach label $labels {
            if {$label ni $reached} {
                lappend faults "terminals [join $labels { and }] of node $node are not joined by a planned route"
                break
            }
        }
    }
    Check routes $lines $faults
}

# The core table's code-0 path as the benches log it, plus the planned
# routes of the path's nets
proc floorplan::check_path {segments route_table} {
    variable path_limit_ph
    if {[catch {bitra::routes::segments [bitra::routes::read_table $route_table]} core]} {
        Fail $core
    }
    set core_ph [format %.2f [expr {[lindex [bitra::bench::path_sum $core] 0] * 1e12}]]
    set lines [list "core route table [shown $route_table]: $core_ph pH"]
    set total $core_ph
    set path_nets [dict keys $bitra::bench::filter_path]
    foreach segment $segments {
        if {[dict get $segment net] in $path_nets} {
            set added [expr {[dict get $segment l] * 1e12}]
            set total [expr {$total + $added}]
            lappend lines [format "planned route %s %s to %s: %.2f pH" [dict get $segment net] \
                [dict get $segment from] [dict get $segment to] $added]
        }
    }
    lappend lines [format "Q2's collector to Q3's base at code 0: %.2f pH, limit %.1f pH" $total $path_limit_ph]
    set faults {}
    if {$total > $path_limit_ph + 1e-9} {
        lappend faults [format "the filter's path at code 0 sums to %.2f pH, over the %.1f pH limit" $total $path_limit_ph]
    }
    dict merge [Check path $lines $faults] [dict create total $total]
}

proc floorplan::check_area {placed plan} {
    variable area_limit_um2
    set macro [dict get $plan macro]
    lassign $macro x1 y1 x2 y2
    set area [expr {($x2 - $x1) * ($y2 - $y1)}]
    set shapes {}
    set faults {}
    dict for {block boxes} [dict get $plan blocks] {
        foreach box $boxes {
            lappend shapes [box_polygon $box]
            if {[inset [box_polygon $box] $macro] < -1e-9} {
                lappend faults "the $block outline runs outside the macro"
            }
        }
    }
    dict for {name part} $placed {
        foreach polygon [list {*}[dict get $part metal] [dict get $part outline]] {
            lappend shapes $polygon
            if {[inset $polygon $macro] < -1e-9} {
                lappend faults "$name runs outside the macro"
            }
        }
    }
    lassign [bounds $shapes] bx1 by1 bx2 by2
    set lines [list [format "macro %.2f x %.2f um, %.4f mm2, limit %.2f mm2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] \
            [expr {$area * 1e-6}] [expr {$area_limit_um2 * 1e-6}]] \
        [format "blocks and parts span %.2f x %.2f um" [expr {$bx2 - $bx1}] [expr {$by2 - $by1}]]]
    if {$area > $area_limit_um2 + 1e-6} {
        lappend faults [format "the macro with its parts takes %.4f mm2, over the %.2f mm2 limit" \
            [expr {$area * 1e-6}] [expr {$area_limit_um2 * 1e-6}]]
    }
    dict merge [Check area $lines $faults] [dict create area $area]
}

# Coupling of every pair of placed parts. Turns are loops in free space
# over their open windows. A strip is its loop with its image, whose
# inductance is half the loop's, because the image carries half the field's
# energy. Its mutual inductance with a turn is the whole loop's, and with
# another strip half of what the two image loops share.
proc floorplan::couplings {placed} {
    set section [bitra::routes::section metal7]
    set thickness [dict get $section thickness]
    set depth [expr {2.0 * ([dict get $section height] + $thickness / 2.0)}]
    set loops [dict create]
    set selfs [dict create]
    foreach name [lsort [dict keys $placed]] {
        set part [dict get $placed $name]
        if {[dict get $part kind] eq "pcell"} {
            dict set loops $name [dict get $part loop]
            dict set selfs $name [self [dict get $part loop] [dict get $part w] $thickness]
        } else {
            lassign [strip_loop $part $depth] loop normal
            dict set loops $name $loop
            dict set selfs $name [expr {[self $loop [dict get $part w] $thickness $normal] / 2.0}]
        }
    }
    set pairs [lmap pair [Pairs [dict keys $loops]] {
        lassign $pair a b
        set m [mutual [dict get $loops $a] [dict get $loops $b]]
        if {[dict get $placed $a kind] ne "pcell" && [dict get $placed $b kind] ne "pcell"} {
            set m [expr {$m / 2.0}]
        }
        list $a $b $m [expr {$m / sqrt([dict get $selfs $a] * [dict get $selfs $b])}]
    }]
    dict create selfs $selfs pairs $pairs
}

# Lines of a generated table, which must name its generator on its first line
proc floorplan::GeneratedLines {path what target} {
    if {![file readable $path]} {
        Fail "the $what $path is not readable: run $target"
    }
    set lines [split [Read $path] \n]
    if {![string match "# Generated by *" [lindex $lines 0]]} {
        Fail "$path does not begin by naming its generator, so it is no $what"
    }
    return $lines
}

# Tolerated coupling of every pair, from the coupling ladder: a dict of the
# pair in name order to its |k|
proc floorplan::read_tolerances {path} {
    set lines [GeneratedLines $path "coupling tolerance table" "make inductor-coupling"]
    set tolerances [dict create]
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} [regsub {#.*$} $line ""]]
        if {![llength $words]} {
            continue
        }
        lassign $words a b k
        if {[llength $words] != 3 || ![regexp {^[a-z]\w*$} $a] || ![regexp {^[a-z]\w*$} $b] || $a eq $b
                || ![string is double -strict $k] || $k < 0 || $k >= 1} {
            Fail "$path line $number is no two parts and a tolerated |k| from 0 to below 1: [string trim $line]"
        }
        set key [lsort [list $a $b]]
        if {[dict exists $tolerances $key]} {
            Fail "$path line $number gives $a and $b a second tolerance"
        }
        dict set tolerances $key $k
    }
    if {![dict size $tolerances]} {
        Fail "$path gives no pair a tolerance"
    }
    return $tolerances
}

proc floorplan::check_coupling {figures tolerances {faults {}}} {
    variable coupling_share
    set lines {}
    set keys {}
    foreach pair $figures {
        lassign $pair a b k source
        set key [lsort [list $a $b]]
        lappend keys $key
        if {![dict exists $tolerances $key]} {
            lappend faults "$a and $b have no tolerated coupling"
            continue
        }
        set tolerated [dict get $tolerances $key]
        set allowed [expr {$coupling_share * $tolerated}]
        set how [expr {$source eq "solved" ? "solved" : "closed form"}]
        lappend lines [format "%-4s %-4s |k| %.6f %-11s allowed %.6f of the %g tolerated" $a $b [expr {abs($k)}] \
            "$how," $allowed $tolerated]
        if {abs($k) > $allowed} {
            lappend faults [format "%s and %s couple by %.6f (%s), over a third of the %g that the pair tolerates" \
                $a $b [expr {abs($k)}] $how $tolerated]
        }
    }
    foreach key [dict keys $tolerances] {
        if {$key ni $keys} {
            lappend faults "the tolerance table gives [join $key { and }] a tolerance, and the plan places no such pair"
        }
    }
    Check coupling $lines $faults
}

# Pairs solved together
#
# Complex numbers are {re im}, matrices lists of rows of them.

proc floorplan::Cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc floorplan::Cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {double($br * $br + $bi * $bi)}]
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc floorplan::Csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc floorplan::Cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc floorplan::matrix_product {first second} {
    set size [llength [lindex $second 0]]
    lmap row $first {
        set out {}
        for {set column 0} {$column < $size} {incr column} {
            set sum {0.0 0.0}
            foreach value $row line $second {
                lassign [Cmul $value [lindex $line $column]] re im
                set sum [list [expr {[lindex $sum 0] + $re}] [expr {[lindex $sum 1] + $im}]]
            }
            lappend out $sum
        }
        set out
    }
}

# Gauss-Jordan with row pivoting
proc floorplan::matrix_inverse {matrix} {
    set size [llength $matrix]
    set work {}
    for {set row 0} {$row < $size} {incr row} {
        set line [lindex $matrix $row]
        for {set column 0} {$column < $size} {incr column} {
            lappend line [expr {$row == $column ? {1.0 0.0} : {0.0 0.0}}]
        }
        lappend work $line
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row $column} {$row < $size} {incr row} {
            if {[Cabs [lindex $work $row $column]] > [Cabs [lindex $work $pivot $column]]} {
                set pivot $row
            }
        }
        if {[Cabs [lindex $work $pivot $column]] == 0.0} {
            Fail "a port matrix is singular"
        }
        set lead [lindex $work $pivot]
        lset work $pivot [lindex $work $column]
        set scale [lindex $lead $column]
        set lead [lmap value $lead {Cdiv $value $scale}]
        lset work $column $lead
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [lindex $work $row $column]
            lset work $row [lmap value [lindex $work $row] first $lead {Csub $value [Cmul $factor $first]}]
        }
    }
    lmap line $work {lrange $line $size end}
}

proc floorplan::Identity {size sign matrix} {
    set out {}
    for {set row 0} {$row < $size} {incr row} {
        set line {}
        for {set column 0} {$column < $size} {incr column} {
            lassign [lindex $matrix $row $column] re im
            lappend line [list [expr {($row == $column ? 1.0 : 0.0) + $sign * $re}] [expr {$sign * $im}]]
        }
        lappend out $line
    }
    return $out
}

# Z = Z0 (I + S)(I - S)^-1 of an S matrix in 50 ohm
proc floorplan::impedance {scattering} {
    set size [llength $scattering]
    set z [matrix_product [Identity $size 1.0 $scattering] [matrix_inverse [Identity $size -1.0 $scattering]]]
    lmap row $z {lmap value $row {list [expr {50.0 * [lindex $value 0]}] [expr {50.0 * [lindex $value 1]}]}}
}

# A group's solve as scripts/inductor_em.py writes it: members in order,
# each member's place and drawing, its ports' nodes, the mesh and CPU lines,
# and the S matrix at each frequency
proc floorplan::read_group {path} {
    if {![file readable $path]} {
        Fail "the group solve $path is not readable"
    }
    set lines [split [Read $path] \n]
    if {![string match "! Generated by scripts/inductor_em.py *" [lindex $lines 0]]} {
        Fail "$path does not begin by naming the solver, so it is no group solve"
    }
    set group [dict create path $path members {} places {} guards {} nodes {} mesh {} cpu {} freqs {} matrices {}]
    set option 0
    set number 0
    set block {}
    set rows {}
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq ""} {
            continue
        }
        set where "$path line $number"
        if {[string index $text 0] eq "!"} {
            if {[regexp {^! group (\S+) of (.+)$} $text -> name members]} {
                dict set group name $name
                dict set group members [lmap member [split $members ,] {string trim $member}]
            } elseif {[regexp {^! ports (.+), each against vss$} $text -> ports]} {
                set index 0
                foreach {port node} $ports {
                    if {$port != [incr index]} {
                        Fail "$where: port $port where port $index was due"
                    }
                    dict lappend group nodes $node
                }
            } elseif {[string match "! place *" $text]} {
                if {![regexp {^! place (\S+) at (\S+) (\S+) turned (\S+), drawn (.+)$} $text -> name x y rotation drawn]
                        || ![string is double -strict $x] || ![string is double -strict $y]
                        || ![string is integer -strict $rotation] || [catch {dict size $drawn}]} {
                    Fail "$where: \"$text\" is no member's place and drawing"
                }
                dict set group places $name [dict create x $x y $y rotation $rotation drawn $drawn]
            } elseif {[string match "! guard *" $text]} {
                set box [lrange $text 5 end]
                if {![regexp {^! guard of (\S+) at } $text -> name] || [llength $box] != 4
                        || [llength [lmap value $box {expr {[string is double -strict $value] ? 1 : [continue]}}]] != 4} {
                    Fail "$where: \"$text\" is no member's guard box"
                }
                set boxes [expr {[dict exists $group guards $name] ? [dict get $group guards $name] : {}}]
                dict set group guards $name [lappend boxes $box]
            } elseif {[string match "! mesh *" $text]} {
                dict set group mesh [string range $text 2 end]
            } elseif {[string match "! cpu *" $text]} {
                dict set group cpu [string range $text 2 end]
            }
            continue
        }
        if {[string index $text 0] eq "#"} {
            if {$option || [join $text] ne "# GHz S RI R 50"} {
                Fail "$where: option line \"$text\", not one \"# GHz S RI R 50\" before the data"
            }
            set option 1
            continue
        }
        if {!$option} {
            Fail "$where: data before the option line"
        }
        set count [llength [dict get $group nodes]]
        if {$count < 2} {
            Fail "$where: data before the ports line"
        }
        set words [regexp -all -inline {\S+} $text]
        if {[string is space [string index $line 0]]} {
            if {$block eq ""} {
                Fail "$where: a matrix row before any frequency"
            }
        } else {
            if {$block ne ""} {
                set group [Group $group $block $rows $count]
            }
            set block [lindex $words 0]
            set words [lrange $words 1 end]
            set rows {}
            if {![string is double -strict $block] || $block <= 0} {
                Fail "$where: \"[lindex $text 0]\" is no frequency"
            }
        }
        if {[llength $words] != 2 * $count} {
            Fail "$where: [llength $words] numbers, not the [expr {2 * $count}] of a row of $count ports"
        }
        set row {}
        foreach {re im} $words {
            if {![string is double -strict $re] || ![string is double -strict $im]} {
                Fail "$where: \"$re $im\" is not a complex number"
            }
            lappend row [list $re $im]
        }
        lappend rows $row
    }
    if {$block eq ""} {
        Fail "$path holds no solve"
    }
    set group [Group $group $block $rows $count]
    set members [dict get $group members]
    if {![llength $members] || [llength [dict get $group nodes]] != 2 * [llength $members]} {
        Fail "$path names [llength $members] members and [llength [dict get $group nodes]] ports, not two ports a member"
    }
    foreach member $members {
        if {![dict exists $group places $member]} {
            Fail "$path does not say where $member was placed"
        }
    }
    foreach name [dict keys [dict get $group guards]] {
        if {$name ni $members} {
            Fail "$path gives a guard to $name, which is no member"
        }
    }
    foreach key {mesh cpu} {
        if {[dict get $group $key] eq ""} {
            Fail "$path has no $key line"
        }
    }
    return $group
}

# One frequency's matrix added to a group being read
proc floorplan::Group {group ghz rows count} {
    if {[llength $rows] != $count} {
        Fail "[dict get $group path]: $ghz GHz has [llength $rows] matrix rows, not $count"
    }
    if {$ghz in [dict get $group freqs]} {
        Fail "[dict get $group path]: $ghz GHz twice"
    }
    dict lappend group freqs $ghz
    dict lappend group matrices $rows
}

# k of two members at a frequency, each current from its first pin to its
# second, from their loop impedances with every other pin open
proc floorplan::group_coupling {group first second ghz} {
    set members [dict get $group members]
    set index [lsearch -exact -real [dict get $group freqs] $ghz]
    if {$index < 0} {
        Fail "[dict get $group path] has no solve at $ghz GHz"
    }
    set z [impedance [lindex [dict get $group matrices] $index]]
    set pins {}
    foreach name [list $first $second] {
        set at [lsearch -exact $members $name]
        if {$at < 0} {
            Fail "[dict get $group path] holds no member $name"
        }
        lappend pins [list [expr {2 * $at}] [expr {2 * $at + 1}]]
    }
    lassign $pins a b
    set loop [lmap {p q} [list $a $a $b $b $a $b] {
        lassign $p p0 p1
        lassign $q q0 q1
        expr {[lindex $z $p0 $q0 1] - [lindex $z $p0 $q1 1] - [lindex $z $p1 $q0 1] + [lindex $z $p1 $q1 1]}
    }]
    lassign $loop own_first own_second mutual
    if {$own_first <= 0 || $own_second <= 0} {
        Fail "[dict get $group path]: $first or $second is no inductor at $ghz GHz"
    }
    expr {$mutual / sqrt($own_first * $own_second)}
}

proc floorplan::group_name {a b} {
    join [lsort [list $a $b]] _
}

# Pairs whose closed form exceeds a tenth of their tolerance, in name order
proc floorplan::solve_pairs {pairs tolerances} {
    variable solve_share
    set chosen {}
    foreach pair $pairs {
        lassign $pair a b m k
        set key [lsort [list $a $b]]
        if {[dict exists $tolerances $key] && abs($k) > $solve_share * [dict get $tolerances $key]} {
            lappend chosen $key
        }
    }
    return $chosen
}

# A member's drawing as the solver states it, from its table row
proc floorplan::drawn {row} {
    set keys {w d lead}
    if {[dict get $row kind] eq "pcell"} {
        set keys {w s d turns lead}
    }
    set drawing {}
    foreach key $keys {
        lappend drawing $key [dict get $row $key]
    }
    return $drawing
}

# The solved k of each pair that must be solved, held to the plan: a dict
# of the pair to {k path} or, where the record is missing or was solved at
# other places or on another drawing, to {fault text}
proc floorplan::solved_couplings {chosen placed folder {guards {}}} {
    variable solve_ghz
    variable tolerance
    set solved [dict create]
    foreach key $chosen {
        lassign $key a b
        set path [file join $folder [group_name $a $b].s4p]
        if {![file exists $path]} {
            dict set solved $key [list fault "$a and $b must be solved together, and [shown $path] is missing: run make inductor-groups"]
            continue
        }
        set group [read_group $path]
        if {[lsort [dict get $group members]] ne $key} {
            Fail "$path solves [join [dict get $group members] { and }], not $a and $b"
        }
        set stale {}
        foreach name $key {
            set part [dict get $placed $name]
            set place [dict get $group places $name]
            set at [lsearch -exact [dict get $group members] $name]
            set nodes [lrange [dict get $group nodes] [expr {2 * $at}] [expr {2 * $at + 1}]]
            if {$nodes ne [dict get $part nodes]} {
                Fail "$path gives $name the ports [join $nodes { and }], and the part table [join [dict get $part nodes] { and }]"
            }
            if {abs([dict get $place x] - [dict get $part x]) > $tolerance || abs([dict get $place y] - [dict get $part y]) > $tolerance
                    || [dict get $place rotation] != [dict get $part rotation]} {
                lappend stale [format "%s at (%s, %s) turned %s, where the plan has (%s, %s) turned %s" $name \
                    [dict get $place x] [dict get $place y] [dict get $place rotation] \
                    [dict get $part x] [dict get $part y] [dict get $part rotation]]
                continue
            }
            dict for {field value} [dict get $part drawing] {
                set recorded [expr {[dict exists $place drawn $field] ? [dict get $place drawn $field] : "none"}]
                if {![string is double -strict $recorded] || abs($recorded - $value) > 1e-6} {
                    lappend stale "$name drawn with $field $recorded, where the table asks $value"
                }
            }
            set planned [expr {[dict exists $guards $name] ? [dict get $guards $name] : {}}]
            set recorded [expr {[dict exists $group guards $name] ? [dict get $group guards $name] : {}}]
            if {![SameBoxes $planned $recorded]} {
                lappend stale [format "%s with %s, where the plan has %s" $name [Guards $recorded] [Guards $planned]]
            }
        }
        if {[llength $stale]} {
            dict set solved $key [list fault "[shown $path] solved [join $stale {, and }]: run make inductor-groups"]
            continue
        }
        dict set solved $key [list k [group_coupling $group $a $b $solve_ghz] path $path]
    }
    return $solved
}

proc floorplan::SameBoxes {first second} {
    variable tolerance
    if {[llength $first] != [llength $second]} {
        return 0
    }
    set first [lsort -real -index 1 [lsort -real -index 0 $first]]
    set second [lsort -real -index 1 [lsort -real -index 0 $second]]
    foreach a $first b $second {
        foreach u $a v $b {
            if {abs($u - $v) > $tolerance} {
                return 0
            }
        }
    }
    return 1
}

proc floorplan::Guards {boxes} {
    if {![llength $boxes]} {
        return "no guard"
    }
    join [lmap box $boxes {format "a guard at (%s, %s) to (%s, %s)" {*}[lmap value $box {F $value}]}] " and "
}

# Each pair's coupling as the benches and the check take it: {a b k source},
# source solved where the pair was solved together, else closed
proc floorplan::figures {pairs solved} {
    lmap pair $pairs {
        lassign $pair a b m k
        set key [lsort [list $a $b]]
        if {[dict exists $solved $key k]} {
            list $a $b [dict get $solved $key k] solved
        } else {
            list $a $b $k closed
        }
    }
}

# Whole plan

# Parts of the table at their places in the plan, each read from the
# part file of its lead
proc floorplan::place_parts {plan table parts_folder scratch_folder} {
    Covered $table $plan
    set placed [dict create]
    set sources [dict create]
    foreach name [lsort [dict keys $table]] {
        set row [dict get $table $name]
        set lead [dict get $plan parts $name lead]
        set folder [expr {$lead == [dict get $row lead] ? $parts_folder : $scratch_folder}]
        dict set row lead $lead
        dict set sources $name [file join $folder $name.json]
        set part [load_part [dict get $sources $name] $name $row]
        dict set placed $name [place $part [dict get $plan parts $name]]
    }
    dict create placed $placed sources $sources
}

proc floorplan::evaluate {plan_path table_path parts_folder scratch_folder route_table tolerance_path group_folder} {
    set plan [read_plan $plan_path]
    set table [read_table $table_path]
    set parts [place_parts $plan $table $parts_folder $scratch_folder]
    set placed [dict get $parts placed]
    set sources [dict get $parts sources]
    set segments [route_segments $plan]
    set pairs [pair_clearances $placed]
    set coupling [couplings $placed]
    set tolerances [read_tolerances $tolerance_path]
    set chosen [solve_pairs [dict get $coupling pairs] $tolerances]
    set solved [solved_couplings $chosen $placed $group_folder [dict get $plan guards]]
    set figures [figures [dict get $coupling pairs] $solved]
    set faults [lmap key $chosen {expr {[dict exists $solved $key fault] ? [dict get $solved $key fault] : [continue]}}]
    set checks [list [check_pins $placed $plan] [check_markers $placed] [check_clearances $pairs] \
        [check_blocks $placed $plan] [check_routes $segments $plan] [check_path $segments $route_table] \
        [check_area $placed $plan] [check_coupling $figures $tolerances $faults] [check_guards $placed $plan]]
    dict create plan $plan table $table placed $placed sources $sources segments $segments pairs $pairs \
        checks $checks coupling $coupling chosen $chosen solved $solved figures $figures
}

# Path as the record shows it
proc floorplan::shown {path} {
    variable root
    set full [file normalize $path]
    if {[string first $root/ $full] == 0} {
        return [string range $full [string length $root/] end]
    }
    return $path
}

proc floorplan::record {result plan_path {open {}}} {
    set plan [dict get $result plan]
    set table [dict get $result table]
    set placed [dict get $result placed]
    set lines [list "Generated by scripts/floorplan.tcl from $plan_path (make floorplan); do not edit" \
        "BITRA macro floor plan with its drawn inductors" ""]

    lappend lines "Parts (origin at the middle of the marker's pin side, um in the macro's frame)"
    lappend lines [format "%-4s %-14s %9s %9s %4s %7s %7s  %s" part nodes x y rot lead_um size_um drawn]
    foreach name [lsort [dict keys $placed]] {
        set part [dict get $placed $name]
        lassign [bounds [list [dict get $part outline]]] x1 y1 x2 y2
        set row [dict get $table $name]
        lappend lines [format "%-4s %-14s %9.2f %9.2f %4d %7.1f %7.2f  %s" $name [join [dict get $row nodes] -] \
            [dict get $part x] [dict get $part y] [dict get $part rotation] [dict get $part lead] \
            [expr {max($x2 - $x1, $y2 - $y1)}] [shown [dict get $result sources $name]]]
        if {[dict get $part lead] != [dict get $row lead]} {
            lappend lines "     $name is planned with a lead of [format %g [dict get $part lead]] um, and the table still draws [format %g [dict get $row lead]] um"
        }
    }
    lappend lines ""

    set passed 0
    foreach check [dict get $result checks] {
        set verdict [expr {[dict get $check pass] ? "pass" : "FAIL"}]
        incr passed [dict get $check pass]
        lappend lines "Check [dict get $check name]: $verdict"
        foreach line [dict get $check lines] {
            lappend lines "  $line"
        }
        foreach fault [dict get $check faults] {
            lappend lines "  fault: $fault"
        }
        if {[dict get $check name] in $open} {
            lappend lines "  This check is open: it is recorded, and a fault does not fail make floorplan."
        }
        lappend lines ""
    }

    variable solve_ghz
    variable solve_share
    set coupling [dict get $result coupling]
    set solved [dict get $result solved]
    lappend lines "Coupling of the placed parts (Neumann integral of the centreline loops in free space, current from first to second node)"
    dict for {name l} [dict get $coupling selfs] {
        lappend lines [format "  %-4s loop self inductance %7.1f pH" $name $l]
    }
    foreach pair [dict get $coupling pairs] {
        lassign $pair a b m k
        set key [lsort [list $a $b]]
        set line [format "  %-4s %-4s M %8.3f pH  k %+.5f" $a $b $m $k]
        if {[dict exists $solved $key k]} {
            append line [format "  solved %+.6f, %s" [dict get $solved $key k] [shown [dict get $solved $key path]]]
        } elseif {[dict exists $solved $key]} {
            append line "  to be solved"
        }
        lappend lines $line
    }
    lappend lines [format "  Solved is k at %g GHz of the pair solved together in Palace over the vss plane beyond the markers, for every pair whose closed form exceeds %g of its tolerance" \
        $solve_ghz $solve_share]
    foreach name [lsort [dict keys $placed]] {
        if {[dict get $placed $name kind] eq "strip"} {
            lappend lines "  $name is a strip over the plane, taken as the loop of the strip and its image in the plane, with half that loop's inductance"
        }
    }
    foreach name [lsort [dict keys [dict get $plan guards]]] {
        lappend lines "  $name is solved alone and in every group with its vss guard, which the closed form leaves out"
    }
    lappend lines ""
    lappend lines "$passed of [llength [dict get $result checks]] checks pass"
    join $lines \n
}

# Coupling table for the benches
# A pair solved together takes its solved k with its sign. Every other pair
# takes its closed form's magnitude at the worse sign that the sparam runs
# of the sign record chose, since the closed form's own sign holds only for
# the loops in free space.

# Sign record: "first second" to {sign figures}, and its run's comment lines
proc floorplan::read_signs {path} {
    set lines [GeneratedLines $path "sign record" "make inductor-coupling-signs"]
    set signs [dict create]
    set run {}
    set number 0
    foreach line $lines {
        incr number
        if {$number == 1} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            lappend run $line
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        set figures [lrange $words 2 end-1]
        set numbers [lmap value $figures {expr {[string is double -strict $value] ? $value : [continue]}}]
        lassign $words a b
        set sign [lindex $words end]
        if {[llength $words] < 6 || [llength $figures] % 2 == 0 || [llength $numbers] != [llength $figures] || $sign ni {+ -}} {
            Fail "$path line $number is no pair with its |k|, its figures at both signs and a sign of + or -"
        }
        set key [lsort [list $a $b]]
        if {[dict exists $signs $key]} {
            Fail "$path line $number gives $a and $b a second sign"
        }
        dict set signs $key [list $sign $figures]
    }
    list $signs $run
}

proc floorplan::coupling_table {result signs_path sources} {
    variable solve_ghz
    variable solve_share
    lassign [read_signs $signs_path] signs run
    set solved [dict get $result solved]
    set pairs [dict get $result coupling pairs]
    set keys [lmap pair $pairs {lsort [lrange $pair 0 1]}]
    foreach key [dict keys $signs] {
        if {$key ni $keys} {
            Fail "$signs_path signs [join $key { and }], which the floor plan does not place"
        }
    }
    set lines [list "# Generated by scripts/floorplan.tcl from $sources (make inductor-couplings); do not edit" \
        "# Coupling factor of every pair of drawn parts at its placed distance, from the first part's inductor" \
        "# to the second's, with each current from the part's first node to its second. The sparam and" \
        "# macro benches couple the parts' inductors by it. Each line says where its figure comes from:" \
        [format "#   solved: the pair solved together in Palace at its places (circuits/inductor_groups), k at %g GHz" $solve_ghz] \
        [format "#     with its sign, for every pair whose closed form exceeds %g of the coupling it tolerates;" $solve_share] \
        "#   closed: the closed form of the two loops in the floor plan's record, at the worse sign of this run:" \
        {*}[lmap line $run {string cat "#   " [string range $line 2 end]}] \
        "# first second  k, then where it comes from, the closed form's own k and, for a closed form, the run's figures at +|k| and -|k|"]
    foreach pair $pairs key $keys {
        lassign $pair a b m k
        if {[dict exists $solved $key]} {
            if {![dict exists $solved $key k]} {
                Fail [dict get $solved $key fault]
            }
            lappend lines [format "  %-4s %-4s %+10.6f  # solved %s, closed form %+.6f" $a $b [dict get $solved $key k] \
                [shown [dict get $solved $key path]] $k]
            continue
        }
        if {![dict exists $signs $key]} {
            Fail "$signs_path gives no sign for $a and $b: run make inductor-coupling-signs"
        }
        lassign [dict get $signs $key] sign figures
        set applied [expr {$sign eq "+" ? abs($k) : -abs($k)}]
        lappend lines [format "  %-4s %-4s %+10.6f  # closed %+10.6f  %s" $a $b $applied $k [join [lrange $figures 1 end]]]
    }
    join $lines \n
}

# Shapes for layout/floorplan.py
proc floorplan::drawing {result} {
    set plan [dict get $result plan]
    set lines [list "macro [dict get $plan macro]"]
    dict for {block boxes} [dict get $plan blocks] {
        foreach box $boxes {
            lappend lines "block $block $box"
        }
    }
    dict for {name part} [dict get $result placed] {
        set json [dict get $result sources $name]
        lappend lines [list part $name [file rootname $json].gds bitra_$name [dict get $part rotation] \
            [dict get $part x] [dict get $part y]]
        if {[dict get $part marker] ne ""} {
            lappend lines "marker $name [dict get $part marker]"
        }
    }
    dict for {label terminal} [dict get $plan terminals] {
        lappend lines "terminal $label [dict get $terminal x] [dict get $terminal y]"
    }
    # layout/floorplan.py knows no guard, so each is drawn as a vss path of
    # its width along its long side, which it puts on the route layer
    dict for {name boxes} [dict get $plan guards] {
        foreach box $boxes {
            lassign $box x1 y1 x2 y2
            if {$y2 - $y1 >= $x2 - $x1} {
                set x [expr {($x1 + $x2) / 2.0}]
                lappend lines [list route vss [expr {$x2 - $x1}] $x $y1 $x $y2]
            } else {
                set y [expr {($y1 + $y2) / 2.0}]
                lappend lines [list route vss [expr {$y2 - $y1}] $x1 $y $x2 $y]
            }
        }
    }
    set terminals [dict get $plan terminals]
    foreach route [dict get $plan routes] {
        set from [dict get $route from]
        set to [dict get $route to]
        if {[dict exists $terminals $from] && [dict exists $terminals $to]} {
            lappend lines [list route [dict get $route net] [dict get $route width] \
                [dict get $terminals $from x] [dict get $terminals $from y] \
                [dict get $terminals $to x] [dict get $terminals $to y]]
        }
    }
    join $lines \n
}

proc floorplan::Options {arguments defaults} {
    set options $defaults
    if {[llength $arguments] % 2} {
        Fail "options come in pairs: $arguments"
    }
    foreach {name value} $arguments {
        set key [string trimleft $name -]
        if {![dict exists $defaults $key]} {
            Fail "unknown option $name (known: [join [lmap key [dict keys $defaults] {string cat -- $key}] {, }])"
        }
        dict set options $key $value
    }
    return $options
}

proc floorplan::main {arguments} {
    variable root
    set arguments [lassign $arguments mode]
    set defaults [dict create plan [file join $root layout floorplan.txt] \
        table [file join $root layout inductor_parts.txt]]
    switch -- $mode {
        leads {
            set options [Options $arguments [dict merge $defaults \
                [dict create out [file join $root build floorplan parts.txt]]]]
            dict with options {}
            puts [scratch_table $table [read_plan $plan] $out]
            return 0
        }
        check {
            set options [Options $arguments [dict merge $defaults [dict create \
                parts [file join $root build inductors] scratch [file join $root build floorplan parts] \
                routes [file join $root tests cases derive routes.txt] \
                record [file join $root doc floorplan.txt] drawing [file join $root build floorplan drawing.txt] \
                couplings [file join $root circuits inductor_couplings.txt] \
                signs [file join $root circuits inductor_coupling_signs.txt] \
                tolerance [file join $root circuits inductor_coupling_tolerance.txt] \
                groups [file join $root circuits inductor_groups] open {}]]]
            dict with options {}
            set result [evaluate $plan $table $parts $scratch $routes $tolerance $groups]
            set names [lmap check [dict get $result checks] {dict get $check name}]
            foreach name $open {
                if {$name ni $names} {
                    Fail "--open names $name, which is no check of the floor plan (checks: [join $names {, }])"
                }
            }
            Write $record "[record $result [shown $plan] $open]\n"
            Write $drawing "[drawing $result]\n"

            # An open check is recorded and reported but does not fail the caller
            set status 0
            set open_faults 0
            foreach check [dict get $result checks] {
                set name [dict get $check name]
                foreach fault [dict get $check faults] {
                    if {$name in $open} {
                        puts stderr "floorplan: $name (open): $fault"
                        set open_faults 1
                    } else {
                        puts stderr "floorplan: $name: $fault"
                        set status 1
                    }
                }
            }
            Write $couplings "[coupling_table $result $signs "[shown $plan], [shown $groups] and [shown $signs]"]\n"
            set verdict [expr {$status ? {a check fails} : $open_faults ? {an open check fails and every other passes} : {every check passes}}]
            puts "floorplan: $verdict, record in $record"
            return $status
        }
        default {
            Fail "usage: floorplan.tcl leads|check ?--plan FILE? ?--table FILE? ..."
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {floorplan::main $::argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
