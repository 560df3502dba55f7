# BITRA core layout: blocks in a row from rf_in to rf_out, with the supplies on top-metal rails

set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir devices.tcl]
foreach block {stage1 filter stage2 detector} {
    source [file join $layout_dir $block.tcl]
}

namespace eval bitra_layout {
    variable gap 20.0
    variable rails {vdd up vcas up vss down}
}

# Port lists of the circuit files
proc bitra_layout::subckt_ports {path} {
    set ports [dict create]
    set channel [open $path r]
    while {[gets $channel line] >= 0} {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            dict set ports $name [lsearch -all -inline -not -regexp [split [string trim $rest]] {=|^$}]
        }
    }
    close $channel
    return $ports
}

# Core nets of each block's ports, from the instance lines of bitra_core
proc bitra_layout::core_wiring {circuits} {
    set blocks [dict create]
    foreach file {stage1 filter stage2 detector} {
        set blocks [dict merge $blocks [subckt_ports [file join $circuits $file.spice]]]
    }
    set core_ports [dict get [subckt_ports [file join $circuits bitra_core.spice]] bitra_core]
    set wiring [dict create]
    set channel [open [file join $circuits bitra_core.spice] r]
    set inside 0
    while {[gets $channel line] >= 0} {
        if {[regexp -nocase {^\.subckt\s+bitra_core\s} $line]} {
            set inside 1
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        }
        if {!$inside || ![regexp -nocase {^x} $line]} {
            continue
        }
        set words [split [regsub -all {\s+} [string trim $line] " "]]
        set cell [lindex $words end]
        if {![dict exists $blocks $cell]} {
            error "bitra_core instantiates $cell, which has no layout"
        }
        set nets [lrange $words 1 end-1]
        set ports [dict get $blocks $cell]
        if {[llength $nets] != [llength $ports]} {
            error "$cell: [llength $nets] nets for [llength $ports] ports"
        }
        dict set wiring $cell [dict create {*}[concat {*}[lmap port $ports net $nets {list $port $net}]]]
    }
    close $channel
    return [list $core_ports $wiring]
}


proc bitra_layout::minimum_width {layer} {
    return [dict get {metal1 0.16 metal2 0.2 metal3 0.2 metal4 0.2 metal5 0.2 \
        metal6 1.64 metal7 2.0} $layer]
}

# A band of width at least the layer's minimum about the middle of a pin's side
proc bitra_layout::band {low high layer} {
    set width [expr {min($high - $low, 3.0)}]
    set width [expr {max($width, [minimum_width $layer])}]
    set middle [expr {($low + $high) / 2.0}]
    return [list [expr {$middle - $width / 2.0}] [expr {$middle + $width / 2.0}]]
}

# Left block's pin to right block's pin across the gap between them. Each
# pin is met on its own layer, and the change of layer sits in the gap, so
# no via lands inside a block.
proc bitra_layout::route_across {from to middle} {
    lassign $from from_layer fx1 fy1 fx2 fy2
    lassign $to to_layer tx1 ty1 tx2 ty2
    lassign [band $fy1 $fy2 $from_layer] fl fh
    lassign [band $ty1 $ty2 $to_layer] tl th
    set half [expr {max([minimum_width $from_layer], [minimum_width $to_layer]) / 2.0 + 0.5}]

    wire $from_layer [expr {($fx1 + $fx2) / 2.0}] $fl [expr {$middle + $half}] $fh
    if {$from_layer ne $to_layer} {
        set low [expr {min($fl, $tl)}]
        set high [expr {max($fh, $th)}]
        via $from_layer $to_layer [expr {$middle - $half}] [expr {max($fl, $tl)}] \
            [expr {$middle + $half}] [expr {min($fh, $th)}]
    }
    wire $to_layer [expr {$middle - $half}] [expr {min($fl, $tl)}] \
        [expr {$middle + $half}] [expr {max($fh, $th)}]
    wire $to_layer [expr {$middle - $half}] $tl [expr {($tx1 + $tx2) / 2.0}] $th
}

# A pin below metal6 leaves its block on its own layer through the nearer side,
# and climbs to metal6 outside, so that the via stack cuts through nothing of
# the block.
proc bitra_layout::escape {spec blocks} {
    lassign $spec layer px1 py1 px2 py2
    if {$layer in {metal6 metal7}} {
        return $spec
    }
    foreach bounds $blocks {
        lassign $bounds bx1 by1 bx2 by2
        if {$px1 >= $bx1 && $px2 <= $bx2 && $py1 >= $by1 && $py2 <= $by2} {
            break
        }
    }
    lassign [band $py1 $py2 $layer] low high
    if {$px1 - $bx1 <= $bx2 - $px2} {
        set outer [expr {$bx1 - 5.0}]
        wire $layer $outer $low $px2 $high
    } else {
        set outer [expr {$bx2 + 5.0}]
        wire $layer $px1 $low $outer $high
    }
    set middle [expr {($low + $high) / 2.0}]
    set core [via $layer metal6 [expr {$outer - 0.5}] [expr {$middle - 0.5}] \
        [expr {$outer + 0.5}] [expr {$middle + 0.5}]]
    return [list metal6 {*}[grow $core 0.4]]
}

# Supply and bias rails on metal6 above and below the row, with metal7 drops
# to every pin of the net
proc bitra_layout::rails {pins row blocks} {
    variable rails
    lassign $row left bottom right top
    set above [expr {$top + 8}]
    set below [expr {$bottom - 8}]
    set drops {}
    set boxes [dict create]
    dict for {net side} $rails {
        if {$side eq "up"} {
            set rail [list $left $above $right [expr {$above + 4}]]
            set above [expr {$above + 10}]
        } else {
            set rail [list $left [expr {$below - 4}] $right $below]
            set below [expr {$below - 10}]
        }
        dict set boxes $net [wire metal6 {*}$rail]
        foreach spec [dict get $pins $net] {
            lassign [escape $spec $blocks] layer px1 py1 px2 py2
            lassign [band $px1 $px2 metal7] dx1 dx2
            if {$side eq "up"} {
                set drop [list $dx1 $py1 $dx2 [lindex $rail 3]]
            } else {
                set drop [list $dx1 [lindex $rail 1] $dx2 $py2]
            }
            foreach other $drops {
                lassign $other other_net ox1 oy1 ox2 oy2
                lassign $drop x1 y1 x2 y2
                if {$other_net ne $net && $x1 < $ox2 + 2.0 && $ox1 < $x2 + 2.0 && $y1 < $oy2 + 2.0 && $oy1 < $y2 + 2.0} {
                    error "metal7 drops of $net and $other_net collide near x = $x1"
                }
            }
            lappend drops [list $net {*}$drop]
            wire metal7 {*}$drop
            via $layer metal7 [expr {$px1 + 0.5}] [expr {$py1 + 0.5}] \
                [expr {$px2 - 0.5}] [expr {$py2 - 0.5}]
            via metal6 metal7 [expr {$dx1 + 0.1}] [expr {[lindex $rail 1] + 0.1}] \
                [expr {$dx2 - 0.1}] [expr {[lindex $rail 3] - 0.1}]
        }
    }
    return $boxes
}

proc bitra_layout::draw_core {values circuits} {
    variable gap
    lassign [core_wiring $circuits] core_ports wiring

    set pins [dict create]
    dict set pins bitra_stage1 [draw_stage1 $values]
    dict set pins bitra_filter [draw_filter $values]
    dict set pins bitra_stage2 [draw_stage2 $values]
    dict set pins bitra_detector [draw_detector $values]

    start_cell bitra_core

    # row, each block's RF input level with its neighbour's output
    set order {bitra_stage1 xstage1 {} {} bitra_filter xfilter c2 a \
        bitra_stage2 xstage2 b b bitra_detector xdetector rf_out rf_out}
    set x 0.0
    set level 0.0
    set placed [dict create]
    set previous {}
    foreach {cell name out_net in_port} $order {
        lassign [cell_bounds $cell] bx1 by1 bx2 by2
        set y $by1
        if {$previous ne {}} {
            set out_port [port_of $wiring $previous $out_net]
            lassign [dict get $placed $previous $out_port] layer ox1 oy1 ox2 oy2
            lassign [dict get $pins $cell $in_port] layer ix1 iy1 ix2 iy2
            set y [expr {$by1 + ($oy1 + $oy2) / 2.0 - ($iy1 + $iy2) / 2.0}]
        }
        set bounds [place $cell $name $x $y]
        dict set placed $cell [pins_to_parent $name [dict get $pins $cell]]
        dict set placed $cell bounds $bounds
        set x [expr {[lindex $bounds 2] + $gap}]
        set previous $cell
    }

    # RF path between the blocks
    set links {bitra_stage1 c2 bitra_filter a bitra_filter b bitra_stage2 b \
        bitra_stage2 rf_out bitra_detector rf_out}
    foreach {left out right in} $links {
        set middle [expr {([lindex [dict get $placed $left bounds] 2] + \
            [lindex [dict get $placed $right bounds] 0]) / 2.0}]
        route_across [dict get $placed $left $out] [dict get $placed $right $in] $middle
    }

    # every block pin under its core net
    set nets [dict create]
    dict for {cell ports} $wiring {
        dict for {port net} $ports {
            if {![dict exists $placed $cell $port]} {
                error "$cell has no pin for its port $port"
            }
            dict lappend nets $net [dict get $placed $cell $port]
        }
    }

    # supply and bias rails
    set row {1e9 1e9 -1e9 -1e9}
    set blocks {}
    dict for {cell data} $placed {
        lappend blocks [dict get $data bounds]
        lassign [dict get $data bounds] x1 y1 x2 y2
        lassign $row rx1 ry1 rx2 ry2
        set row [list [expr {min($rx1, $x1)}] [expr {min($ry1, $y1)}] \
            [expr {max($rx2, $x2)}] [expr {max($ry2, $y2)}]]
    }
    set rail_boxes [rails $nets $row $blocks]

    # core port labels, on a rail or on the first block pin of the net
    foreach port $core_ports {
        if {[dict exists $rail_boxes $port]} {
            set spec [dict get $rail_boxes $port]
        } elseif {[dict exists $nets $port]} {
            set spec [lindex [dict get $nets $port] 0]
        } else {
            error "core port $port reaches no block"
        }
        pin $port {*}$spec
    }
}

proc bitra_layout::port_of {wiring cell net} {
    dict for {port name} [dict get $wiring $cell] {
        if {$name eq $net} {
            return $port
        }
    }
    error "$cell has no port on $net"
}

# main
units microns
set root [file dirname $layout_dir]
set output [file join $root build layout]
if {[catch {
    set values [bitra_layout::read_values [file join $root circuits filter_values.spice]]
    bitra_layout::draw_core $values [file join $root circuits]
    bitra_layout::write_gds bitra_core [file join $output bitra_core_raw.gds]
} message]} {
    puts stderr "bitra_core.tcl: $message"
    puts stderr $errorInfo
    exit 1
}
quit -noprompt
