# Shared placement procs for the BITRA core layout (Magic, ihp-sg13g2 tech)

namespace eval bitra_layout {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable build [file join $root build layout]
    variable grid 0.005
    variable instances
    array set instances {}
    variable metals {metal1 metal2 metal3 metal4 metal5 metal6 metal7}
    variable vias {via1 via2 via3 via4 via5 via6}
    variable imported {}
}

# Filter values

proc bitra_layout::read_values {path} {
    set values [dict create]
    set channel [open $path r]
    while {[gets $channel line] >= 0} {
        if {[regexp {^\s*\.param\s+(\w+)\s*=\s*(\S+)} $line -> name value]} {
            dict set values $name [expr {double($value)}]
        }
    }
    close $channel
    if {[dict size $values] == 0} {
        error "no .param lines in $path"
    }
    return $values
}

proc bitra_layout::snap {value} {
    variable grid
    set steps [expr {round($value / $grid)}]
    return [format %.3f [expr {$steps * $grid}]]
}

# metres to um on the manufacturing grid
proc bitra_layout::um {metres} {
    return [snap [expr {$metres * 1e6}]]
}

# Cells and boxes

proc bitra_layout::start_cell {name} {
    cellname create $name
    load $name
    select clear
    box values 0 0 0 0
}

proc bitra_layout::normal_box {x1 y1 x2 y2} {
    return [list [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]]
}

proc bitra_layout::grow {box margin} {
    lassign $box x1 y1 x2 y2
    return [normal_box [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
        [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
}

proc bitra_layout::centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [snap [expr {($x1 + $x2) / 2.0}]] [snap [expr {($y1 + $y2) / 2.0}]]]
}

proc bitra_layout::paint_box {layer box} {
    box values {*}[normal_box {*}$box]
    paint $layer
}

# Orientations of getcell: 0 90 180 270 h v
proc bitra_layout::rotate_point {orient x y} {
    switch -- $orient {
        0 {return [list $x $y]}
        90 {return [list $y [expr {-$x}]]}
        180 {return [list [expr {-$x}] [expr {-$y}]]}
        270 {return [list [expr {-$y}] $x]}
        h {return [list [expr {-$x}] $y]}
        v {return [list $x [expr {-$y}]]}
        default {error "unknown orientation $orient"}
    }
}

proc bitra_layout::rotate_box {orient box} {
    lassign $box x1 y1 x2 y2
    lassign [rotate_point $orient $x1 $y1] ax ay
    lassign [rotate_point $orient $x2 $y2] bx by
    return [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] \
        [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}

# Place a cell with the lower left corner of its bounding box at x y.
proc bitra_layout::cell_bounds {cell} {
    set parent [cellname list self]
    load $cell
    select top cell
    set bounds [box values]
    load $parent
    select clear
    return $bounds
}

proc bitra_layout::place {cell name x y {orient 0}} {
    variable instances
    set parent [cellname list self]
    set bounds [cell_bounds $cell]
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $cell $orient
    identify $name
    select clear
    lassign [rotate_box $orient $bounds] rx1 ry1 rx2 ry2
    set instances($parent/$name) [list $orient $bounds \
        [expr {[snap $x] - $rx1}] [expr {[snap $y] - $ry1}]]
    return [list [snap $x] [snap $y] [snap [expr {$x + $rx2 - $rx1}]] \
        [snap [expr {$y + $ry2 - $ry1}]]]
}

# A box in the cell's own coordinates, moved to where instance name put it
proc bitra_layout::to_parent {name box} {
    variable instances
    set parent [cellname list self]
    lassign $instances($parent/$name) orient bounds dx dy
    lassign [rotate_box $orient $box] x1 y1 x2 y2
    return [normal_box [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
        [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc bitra_layout::pins_to_parent {name pins} {
    set placed [dict create]
    dict for {pin spec} $pins {
        set layer [lindex $spec 0]
        dict set placed $pin [list $layer {*}[to_parent $name [lrange $spec 1 4]]]
    }
    return $placed
}

# Kit devices
# Each returns a dict from terminal to {layer x1 y1 x2 y2} in the parent.

proc bitra_layout::cap_cmim {name x y w l {orient 0}} {
    set w [snap $w]
    set l [snap $l]
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l \
        wmax 75 lmax 75 nx 1 ny 1 dummy 0]
    place $cell $name $x $y $orient
    set hw [expr {$w / 2.0}]
    set hl [expr {$l / 2.0}]
    set pins [dict create \
        top [list metal6 [expr {-$hw + 0.2}] [expr {-$hl + 0.2}] \
            [expr {$hw - 0.2}] [expr {$hl - 0.2}]] \
        bottom [list metal5 [expr {-$hw - 0.6}] [expr {-$hl - 0.6}] \
            [expr {$hw + 0.6}] [expr {$hl + 0.6}]]]
    return [pins_to_parent $name $pins]
}

# Poly resistors run along y; r1 is the top end, r2 the bottom end (metal2).
proc bitra_layout::resistor {kind name x y w l {orient 0}} {
    set w [snap $w]
    set l [snap $l]
    set cell [magic::gencell_makecell sg13g2::$kind w $w l $l m 1 nx 1 \
        bar 0 guard 0 snake 0 dummy 0]
    place $cell $name $x $y $orient
    set hw [expr {$w / 2.0}]
    set hl [expr {$l / 2.0}]
    set pins [dict create \
        r1 [list metal2 [expr {-$hw + 0.07}] [expr {$hl + 0.055}] \
            [expr {$hw - 0.07}] [expr {$hl + 0.425}]] \
        r2 [list metal2 [expr {-$hw + 0.07}] [expr {-$hl - 0.425}] \
            [expr {$hw - 0.07}] [expr {-$hl - 0.055}]]]
    return [pins_to_parent $name $pins]
}

proc bitra_layout::rppd {name x y w l {orient 0}} {
    return [resistor rppd $name $x $y $w $l $orient]
}

proc bitra_layout::rhigh {name x y w l {orient 0}} {
    return [resistor rhigh $name $x $y $w $l $orient]
}

# Magic's w is the width of one finger. Terminals are the generator's labels
# (D0, S1, G0 ...) as points on metal1.
proc bitra_layout::nmos {name x y w l fingers {orient 0}} {
    nmos_with $name $x $y $w $l $fingers $orient
}

# npn13G2 from the kit's KLayout PCell, one GDS per emitter count. Magic
# keeps the cell's own layers (gds readonly), because its npn generator
# draws layers that the kit's DRC deck refuses.
proc bitra_layout::npn_cell {emitters} {
    variable build
    variable root
    variable imported
    set cell bitra_npn13G2_x$emitters
    set folder [file join $build npn]
    set gds [file join $folder $cell.gds]
    set pinfile [file join $folder $cell.pins]
    if {![file exists $gds] || ![file exists $pinfile]} {
        file mkdir $folder
        exec env KLAYOUT_PATH=$::env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
            klayout -zz -rd emitters=$emitters -rd cell=$cell -rd gds=$gds \
            -rd pins=$pinfile -r [file join $root layout npn13g2.py] >@ stdout 2>@ stderr
    }
    if {[lsearch -exact $imported $cell] < 0} {
        set parent [cellname list self]
        gds readonly true
        gds read $gds
        load $parent
        select clear
        lappend imported $cell
    }
    set channel [open $pinfile r]
    set pins [read $channel]
    close $channel
    return [list $cell $pins]
}

# Terminals c, b (metal1) and e (metal2)
proc bitra_layout::npn {name x y emitters {orient 0}} {
    lassign [npn_cell $emitters] cell pins
    place $cell $name $x $y $orient
    return [pins_to_parent $name $pins]
}

# Wires, vias and labels

proc bitra_layout::wire {layer x1 y1 x2 y2} {
    paint_box $layer [list $x1 $y1 $x2 $y2]
    return [list $layer {*}[normal_box $x1 $y1 $x2 $y2]]
}

proc bitra_layout::level {layer} {
    variable metals
    set index [lsearch -exact $metals $layer]
    if {$index < 0} {
        error "not a metal: $layer"
    }
    return $index
}

# Widen a box about its centre to a minimum side
proc bitra_layout::at_least {box side} {
    lassign $box x1 y1 x2 y2
    set grow_x [expr {max(0.0, ($side - ($x2 - $x1)) / 2.0)}]
    set grow_y [expr {max(0.0, ($side - ($y2 - $y1)) / 2.0)}]
    return [normal_box [expr {$x1 - $grow_x}] [expr {$y1 - $grow_y}] \
        [expr {$x2 + $grow_x}] [expr {$y2 + $grow_y}]]
}

# Stacked vias from metal lower to metal upper over the box. The metals are
# drawn 0.06 um wider than the cuts for the 0.05 um via enclosure, and
# metal6 0.4 um wider for the TopVia1 enclosure. A stack that reaches metal6
# gets a core of at least 0.9 um, so that its metal6 meets the 1.64 um width,
# and one that reaches metal7 1.9 um, because TopVia2 cuts sit 0.5 um inside.
proc bitra_layout::via {lower upper x1 y1 x2 y2} {
    variable metals
    variable vias
    set from [level $lower]
    set to [level $upper]
    if {$from > $to} {
        lassign [list $from $to] to from
    }
    set core [normal_box $x1 $y1 $x2 $y2]
    if {$to >= 6} {
        set core [at_least $core 1.9]
    } elseif {$to >= 5} {
        set core [at_least $core 0.9]
    }
    for {set index $from} {$index <= $to} {incr index} {
        set margin 0.06
        if {$index == 5 || $index == 6} {
            set margin 0.4
        }
        if {$index == 4 && $to >= 5} {
            set margin 0.16
        }
        paint_box [lindex $metals $index] [grow $core $margin]
    }
    for {set index $from} {$index < $to} {incr index} {
        paint_box [lindex $vias $index] $core
    }
    return $core
}

# A metal box with a port label on it
proc bitra_layout::pin {name layer x1 y1 x2 y2} {
    set area [normal_box $x1 $y1 $x2 $y2]
    paint_box $layer $area
    box values {*}$area
    label $name c $layer
    port make
    return [list $layer {*}$area]
}

proc bitra_layout::write_gds {cell path} {
    load $cell
    select top cell
    file mkdir [file dirname $path]
    gds write $path
}

# Substrate tie: contacts over the box, with its p+ active and metal1
proc bitra_layout::ptap {x1 y1 x2 y2} {
    set core [normal_box $x1 $y1 $x2 $y2]
    paint_box ptap [grow $core 0.2]
    paint_box metal1 [grow $core 0.06]
    paint_box ptapc $core
    return [list metal1 {*}[grow $core 0.06]]
}

# An nmos with more generator parameters, such as polycov for a long gate
# whose contact bars would crowd the end contacts
proc bitra_layout::nmos_with {name x y w l fingers orient args} {
    set cell [magic::gencell_makecell sg13g2::sg13_lv_nmos w [snap $w] l [snap $l] \
        nf $fingers m 1 guard 0 {*}$args]
    place $cell $name $x $y $orient
    set parent [cellname list self]
    load $cell
    select top cell
    set pins [dict create]
    foreach pin [findlabel -glob *] {
        findlabel $pin
        lassign [box values] px py
        dict set pins $pin [list metal1 $px $py $px $py]
    }
    load $parent
    select clear
    return [pins_to_parent $name $pins]
}

# Unit array centred on cx cy; returns its bounds and the metal6 and metal5
# column boxes. The units are placed one by one at unit_pitch, because the
# generator's own array pitch grows for small units whose TopMetal1 plate is
# held at its minimum width. Each unit cell is placed by its origin, which is
# the centre of its plate.
proc bitra_layout::cap_array {name cx cy side nx ny} {
    variable instances
    set extra {}
    if {$side < 1.54} {
        # a plate this small holds one Vmim only without the 0.2 um contact inset
        set extra {cap_surround 0}
    }
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $side l $side \
        wmax 75 lmax 75 nx 1 ny 1 dummy 0 {*}$extra]
    set parent [cellname list self]

    lassign [array_size $side $nx $ny] width height
    set x1 [expr {$cx - $width / 2.0}]
    set y1 [expr {$cy - $height / 2.0}]
    set x2 [expr {$cx + $width / 2.0}]
    set y2 [expr {$cy + $height / 2.0}]
    set pitch [unit_pitch $side]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            set ux [snap [expr {$x1 + $side / 2.0 + 0.6 + $i * $pitch}]]
            set uy [snap [expr {$y1 + $side / 2.0 + 0.6 + $j * $pitch}]]
            set unit [expr {$nx * $ny == 1 ? $name : "${name}_${i}_$j"}]
            box values $ux $uy $ux $uy
            getcell $cell child 0 0 parent ${ux}um ${uy}um
            identify $unit
            select clear
            set instances($parent/$unit) [list 0 {0 0 0 0} $ux $uy]
        }
    }

    set top_half [expr {max($side / 2.0 - 0.2, 0.82)}]
    set tops {}
    set bottoms {}
    for {set i 0} {$i < $nx} {incr i} {
        set column_x [expr {$x1 + $side / 2.0 + 0.6 + $i * $pitch}]
        lappend bottoms [list metal5 [expr {$column_x - $side / 2.0 - 0.6}] $y1 \
            [expr {$column_x + $side / 2.0 + 0.6}] $y2]
        if {$ny > 1} {
            lappend tops [list metal6 [expr {$column_x - $top_half}] $y1 \
                [expr {$column_x + $top_half}] $y2]
        } else {
            lappend tops [list metal6 [expr {$column_x - $top_half}] [expr {$cy - $top_half}] \
                [expr {$column_x + $top_half}] [expr {$cy + $top_half}]]
        }
    }
    return [dict create bounds [list $x1 $y1 $x2 $y2] tops $tops bottoms $bottoms]
}

# Plates 0.6 um apart on metal5, and TopMetal1 plates of at least 1.64 um at
# their 1.64 um space
proc bitra_layout::unit_pitch {side} {
    return [expr {max($side + 1.8, 3.3)}]
}

proc bitra_layout::array_size {side nx ny} {
    set pitch [unit_pitch $side]
    set plate [expr {$side + 1.2}]
    return [list [expr {($nx - 1) * $pitch + $plate}] [expr {($ny - 1) * $pitch + $plate}]]
}

# Ground plane piece on metal1, tied to the substrate (vss) by a 1 um tap
# whose lower left corner is at tap_x tap_y
# A plane wider than 30 um each way would need slits, so such a plane is
# drawn as strips at most 20 um tall, 1 um apart, each with its own tap at
# tap_x, tap_y above the strip's bottom edge.
proc bitra_layout::plane {x1 y1 x2 y2 tap_x tap_y} {
    lassign [normal_box $x1 $y1 $x2 $y2] x1 y1 x2 y2
    if {min($x2 - $x1, $y2 - $y1) <= 28.0} {
        paint_box metal1 [list $x1 $y1 $x2 $y2]
        ptap $tap_x $tap_y [expr {$tap_x + 1.0}] [expr {$tap_y + 1.0}]
        return [list metal1 $x1 $y1 $x2 $y2]
    }
    set count [expr {int(ceil(($y2 - $y1 + 1.0) / 21.0))}]
    set pitch [expr {($y2 - $y1 + 1.0) / $count}]
    set offset [expr {$tap_y - $y1}]
    for {set k 0} {$k < $count} {incr k} {
        set bottom [expr {$y1 + $k * $pitch}]
        paint_box metal1 [list $x1 $bottom $x2 [expr {$bottom + $pitch - 1.0}]]
        set ty [expr {$bottom + min($offset, $pitch - 2.2)}]
        ptap $tap_x $ty [expr {$tap_x + 1.0}] [expr {$ty + 1.0}]
    }
    return [list metal1 $x1 $y1 $x2 $y2]
}

# Route table
# Each RF route is recorded as it is drawn, in the form that
# bitra::routes::read_table reads: net, from, to, layer, length, width,
# height over the ground plane and the device groups at the far end.
namespace eval bitra_layout {
    variable routes {}
}

proc bitra_layout::route {net from to layer length width matches} {
    variable routes
    set height [bitra::routes::plane_height $layer]
    lappend routes [list $net $from $to $layer [format %.2f $length] [format %.2f $width] \
        [format %.3f $height] $matches]
}

proc bitra_layout::write_routes {path header} {
    variable routes
    set channel [open $path w]
    puts $channel $header
    puts $channel "# net from to layer length_um width_um height_um matches"
    foreach entry $routes {
        puts $channel $entry
    }
    close $channel
}

# Height of a via stack between two metals, for the route lengths
proc bitra_layout::stack {lower upper} {
    set base [expr {$lower eq "metal1" ? 0.0 : [bitra::routes::plane_height $lower]}]
    expr {[bitra::routes::plane_height $upper] - $base}
}
