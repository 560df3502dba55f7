# BITRA core layout: blocks in a row from rf_in to rf_out, with the supplies on top-metal rails

set layout_dir [file dirname [file normalize [info script]]]
source [file join [file dirname $layout_dir] lib bitra routes.tcl]
source [file join $layout_dir devices.tcl]
source [file join $layout_dir supply.tcl]
foreach block {stage1 filter stage2 detector} {
    source [file join $layout_dir $block.tcl]
}

namespace eval bitra_layout {
    # Blocks abut across a short gap, which holds the layer change of each RF link
    variable gap 5.0
    variable rails {vdd up vcas up vss {up down}}
    # The detector stands this much higher than the gap alone would put it,
    # so that the output line runs out under it to the right edge
    variable channel 8.0
    # RF lines run this far past the rails to the core's edge, clear of the
    # vss straps, where the macro's pads land on them. The right strap stands
    # past the rails' end.
    variable edge_run 7.0
    variable strap_run 5.0
    # Feeds that leave through the top edge, above the rails
    variable top_nets {vb1 vb2 vdet det_p det_n}
    # Trim lines, where they leave the bank bus downwards, in um from the bus's start
    variable trim_x {t0 20.0 t1 35.0 t2 50.0 t3 65.0}
    variable rail_drops {}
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

# A pin below metal6 leaves its block on its own layer through the nearer side,
# and climbs to metal6 in the middle of the gap, so that the via stack cuts through nothing of
# the block.
proc bitra_layout::escape {spec blocks} {
    variable gap
    lassign $spec layer px1 py1 px2 py2
    if {$layer in {metal6 metal7}} {
        return $spec
    }
    # the smallest block that holds the pin, since the blocks' bounds may overlap
    set area Inf
    foreach bounds $blocks {
        lassign $bounds x1 y1 x2 y2
        if {$px1 >= $x1 && $px2 <= $x2 && $py1 >= $y1 && $py2 <= $y2 && ($x2 - $x1) * ($y2 - $y1) < $area} {
            lassign $bounds bx1 by1 bx2 by2
            set area [expr {($x2 - $x1) * ($y2 - $y1)}]
        }
    }
    if {$area == Inf} {
        error "pin at $px1 $py1 lies in no block"
    }
    lassign [band $py1 $py2 $layer] low high
    if {$px1 - $bx1 <= $bx2 - $px2} {
        set outer [expr {$bx1 - $gap / 2.0}]
        wire $layer $outer $low $px2 $high
    } else {
        set outer [expr {$bx2 + $gap / 2.0}]
        wire $layer $px1 $low $outer $high
    }
    set middle [expr {($low + $high) / 2.0}]
    set core [via $layer metal6 [expr {$outer - 0.5}] [expr {$middle - 0.5}] \
        [expr {$outer + 0.5}] [expr {$middle + 0.5}]]
    return [list metal6 {*}[grow $core 0.4]]
}

# Supply and bias rails on metal6 above and below the blocks, with metal7
# drops to every pin of the net. A net with a rail on both sides takes the
# nearer one for each pin.
proc bitra_layout::rails {pins row blocks} {
    variable rails
    lassign $row left bottom right top
    set above [expr {$top + 8}]
    set below [expr {$bottom - 8}]
    set middle [expr {($bottom + $top) / 2.0}]
    set drops {}
    set boxes [dict create]
    set rail_of [dict create]
    foreach {net sides} $rails {
        foreach side $sides {
            if {$side eq "up"} {
                set rail [list $left $above $right [expr {$above + 4}]]
                set above [expr {$above + 10}]
            } else {
                set rail [list $left [expr {$below - 4}] $right $below]
                set below [expr {$below - 10}]
            }
            set box [wire metal6 {*}$rail]
            if {![dict exists $boxes $net]} {
                dict set boxes $net $box
            }
            dict set rail_of $net $side $rail
        }
    }
    # A net on both sides gets a TopMetal2 strap at each end between its
    # rails. On the right its rails run on past the others' ends, so that the
    # strap clears the drops that leave through the top edge.
    variable strap_run
    foreach {net sides} $rails {
        if {[llength $sides] < 2} {
            continue
        }
        lassign [dict get $rail_of $net up] ux1 uy1 ux2 uy2
        lassign [dict get $rail_of $net down] dx1 dy1 dx2 dy2
        set far [expr {$right + $strap_run}]
        wire metal6 $right $uy1 $far $uy2
        wire metal6 $right $dy1 $far $dy2
        foreach x [list $left [expr {$far - 3.0}]] {
            wire metal7 $x $dy1 [expr {$x + 3.0}] $uy2
            via metal6 metal7 [expr {$x + 0.1}] [expr {$uy1 + 0.1}] [expr {$x + 2.9}] [expr {$uy2 - 0.1}]
            via metal6 metal7 [expr {$x + 0.1}] [expr {$dy1 + 0.1}] [expr {$x + 2.9}] [expr {$dy2 - 0.1}]
        }
    }
    foreach {net sides} $rails {
        foreach spec [dict get $pins $net] {
            lassign [escape $spec $blocks] layer px1 py1 px2 py2
            set side [lindex $sides 0]
            if {[llength $sides] > 1} {
                set side [expr {($py1 + $py2) / 2.0 > $middle ? "up" : "down"}]
            }
            set rail [dict get $rail_of $net $side]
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
            variable rail_drops
            lappend rail_drops [list $net {*}$drop]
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
    dict set pins bitra_stage2 [draw_stage2 $values]
    dict set pins bitra_detector [draw_detector $values]

    # The stages stand over the banks, each RF line over its bank's feed, so
    # the resonator must leave room between the banks for both stages' inner
    # parts.
    set stage1 [cell_bounds bitra_stage1]
    set stage2 [cell_bounds bitra_stage2]
    set line1 [middle_x [dict get $pins bitra_stage1 c2_line]]
    set line2 [middle_x [dict get $pins bitra_stage2 b_line]]
    variable clearance [expr {[lindex $stage1 2] - $line1 + $line2 - [lindex $stage2 0] + $gap}]
    dict set pins bitra_filter [draw_filter $values]

    start_cell bitra_core
    set placed [dict create]
    set filter [place bitra_filter xfilter 0 0]
    dict set placed bitra_filter [pins_to_parent xfilter [dict get $pins bitra_filter]]
    dict set placed bitra_filter bounds $filter
    set level [expr {[lindex $filter 3] + $gap}]

    # stage 1 upside down, its tank line over bank 1's feed
    set x [expr {[middle_x [dict get $placed bitra_filter a]] - $line1 + [lindex $stage1 0]}]
    dict set placed bitra_stage1 bounds [place bitra_stage1 xstage1 $x $level v]
    dict set placed bitra_stage1 [dict merge [pins_to_parent xstage1 [dict get $pins bitra_stage1]] \
        [dict create bounds [dict get $placed bitra_stage1 bounds]]]

    # stage 2 upright, its base line over bank 2's feed
    set x [expr {[middle_x [dict get $placed bitra_filter b]] - $line2 + [lindex $stage2 0]}]
    dict set placed bitra_stage2 bounds [place bitra_stage2 xstage2 $x $level]
    dict set placed bitra_stage2 [dict merge [pins_to_parent xstage2 [dict get $pins bitra_stage2]] \
        [dict create bounds [dict get $placed bitra_stage2 bounds]]]

    # detector upside down over the output match, its tap over the rf_out via
    # and its supply pin over stage 2's vdd decoupling
    set detector [cell_bounds bitra_detector]
    set tap [middle_x [dict get $pins bitra_detector rf_out]]
    set x [expr {[middle_x [dict get $placed bitra_stage2 tap_cout]] - $tap + [lindex $detector 0]}]
    variable channel
    set y [expr {[lindex [dict get $placed bitra_stage2 detector_floor] 4] + $gap + $channel}]
    dict set placed bitra_detector bounds [place bitra_detector xdetector $x $y v]
    dict set placed bitra_detector [dict merge [pins_to_parent xdetector [dict get $pins bitra_detector]] \
        [dict create bounds [dict get $placed bitra_detector bounds]]]
    set offset [expr {[middle_x [dict get $placed bitra_detector vdd]] - [middle_x [dict get $placed bitra_stage2 vdd]]}]
    if {abs($offset) > 0.5} {
        error [format "the detector's vdd pin lies %.2f um from stage 2's vdd decoupling pin" $offset]
    }

    # RF links across the gaps, each over a plane of its own
    vertical_link [dict get $placed bitra_filter a] [dict get $placed bitra_stage1 c2_line] 3.0
    vertical_link [dict get $placed bitra_filter b] [dict get $placed bitra_stage2 b_line] 3.0
    vertical_link [dict get $placed bitra_stage2 rf_out] [dict get $placed bitra_detector rf_out] 4.0

    link_routes $placed
    filter_routes

    # every block pin under its core net; a block may give a port more pins
    # than one, as PORT.NAME
    set nets [dict create]
    dict for {cell ports} $wiring {
        dict for {port net} $ports {
            if {![dict exists $placed $cell $port]} {
                error "$cell has no pin for its port $port"
            }
            foreach key [list $port {*}[dict keys [dict get $placed $cell] $port.*]] {
                dict lappend nets $net [dict get $placed $cell $key]
            }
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
    set edges [dict merge [edge_lines $placed $row] [top_feeds $nets $row $blocks] \
        [bottom_lines $placed $row]]

    # core port labels, at the core's edge, on a rail or on the first block
    # pin of the net
    foreach port $core_ports {
        if {[dict exists $edges $port]} {
            set spec [dict get $edges $port]
        } elseif {[dict exists $rail_boxes $port]} {
            set spec [dict get $rail_boxes $port]
        } elseif {[dict exists $nets $port]} {
            set spec [lindex [dict get $nets $port] 0]
        } else {
            error "core port $port reaches no block"
        }
        pin $port {*}$spec
    }
}

# RF lines to the core's edges
# Both are 6 um TopMetal1 over a Metal1 plane, about 50 ohm, so that a pad at
# the edge sees the port's own impedance. The input line runs under the left
# vss strap to the input DC block. The output line leaves the line from stage
# 2's output match to the detector's tap in the channel under the detector,
# and passes under the supply and bias drops, which are AC grounds.
namespace eval bitra_layout {
    variable edge_width 6.0
}

proc bitra_layout::edge_lines {placed row} {
    variable edge_run
    variable edge_width
    variable gap
    variable channel
    lassign $row left bottom right top
    set half [expr {$edge_width / 2.0}]
    set labels [dict create]

    # input: from the edge to the middle of the DC block's label
    lassign [dict get $placed bitra_stage1 rf_in] layer px1 py1 px2 py2
    set y [expr {($py1 + $py2) / 2.0}]
    set x_edge [expr {$left - $edge_run}]
    wire metal6 $x_edge [expr {$y - $half}] $px2 [expr {$y + $half}]
    set block_edge [lindex [dict get $placed bitra_stage1 bounds] 0]
    plane $x_edge [expr {$y - $half - 3.0}] [expr {$block_edge - 0.5}] [expr {$y + $half + 3.0}] \
        [expr {$x_edge + 0.5}] [expr {$y - $half - 2.5}]
    route rf_in rf_in cin metal6 [expr {($px1 + $px2) / 2.0 - $x_edge}] $edge_width \
        {{cap_cmim {w 30u l 30u} {rf_in in_m} 0 1}}
    dict set labels rf_in [list metal6 $x_edge [expr {$y - $half}] [expr {$x_edge + 2.0}] [expr {$y + $half}]]

    # output: a junction on the link in the channel's middle, then to the edge
    set tap [dict get $placed bitra_detector rf_out]
    set cout [dict get $placed bitra_stage2 tap_cout]
    set floor [lindex [dict get $placed bitra_stage2 detector_floor] 4]
    set y [expr {$floor + ($gap + $channel) / 2.0}]
    set x_link [expr {([middle_x $tap] + [middle_x [dict get $placed bitra_stage2 rf_out]]) / 2.0}]
    variable strap_run
    set x_edge [expr {$right + $strap_run + $edge_run}]
    wire metal6 $x_link [expr {$y - $half}] $x_edge [expr {$y + $half}]
    plane [expr {$x_link - 3.5}] [expr {$floor + 0.5}] $x_edge [expr {$floor + $gap + $channel - 0.5}] \
        [expr {$x_edge - 1.5}] [expr {$floor + 1.0}]
    route rf_out rf_out junction metal6 [expr {$x_edge - $x_link}] $edge_width {}
    route rf_out junction tap metal6 [expr {[middle_y $tap] - $y}] 4.0 \
        {{cap_cmim {w 4.7u l 4.7u} {rf_out xdetector_bd} 0 1}}
    route rf_out junction cout metal6 [expr {$y - [middle_y $cout] + 1.5 + [stack metal5 metal6]}] 4.0 \
        {{cap_cmim {w 7.15u l 7.15u} {c4 rf_out} 1 1}}
    dict set labels rf_out [list metal6 [expr {$x_edge - 2.0}] [expr {$y - $half}] $x_edge [expr {$y + $half}]]
    return $labels
}

# Bias feeds and detector outputs out through the top edge
# Each climbs to TopMetal2 at its pin and runs straight up over the rails. A
# pin below TopMetal1 first rises out of its block into the space under the
# rails and moves sideways until its drop clears every other one.
proc bitra_layout::top_feeds {pins row blocks} {
    variable top_nets
    variable rail_drops
    variable rails
    lassign $row left bottom right top
    set count 0
    foreach {net sides} $rails {
        incr count [expr {"up" in $sides}]
    }
    set edge [expr {$top + 8 + 10 * ($count - 1) + 4}]
    set labels [dict create]
    set drops $rail_drops
    foreach net $top_nets {
        lassign [lindex [dict get $pins $net] 0] layer px1 py1 px2 py2
        if {$layer in {metal6 metal7}} {
            lassign [band $px1 $px2 metal7] dx1 dx2
            set start $py1
        } else {
            set rise [expr {$top + 3.0}]
            wire $layer $px1 $py1 $px2 [expr {$rise + 0.3}]
            set x [expr {($px1 + $px2) / 2.0}]
            while {[Collides $net [expr {$x - 1.5}] $rise [expr {$x + 1.5}] $edge $drops]} {
                set x [expr {$x - 0.5}]
            }
            wire $layer [expr {min($x, $px1)}] [expr {$rise - 0.3}] [expr {max($x, $px2)}] [expr {$rise + 0.3}]
            set core [via $layer metal7 [expr {$x - 0.5}] [expr {$rise - 0.5}] [expr {$x + 0.5}] [expr {$rise + 0.5}]]
            lassign [grow $core 0.4] dx1 - dx2
            set start [expr {$rise - 1.35}]
            set px1 [expr {$x - 0.5}]
            set py1 [expr {$rise - 0.5}]
            set px2 [expr {$x + 0.5}]
            set py2 [expr {$rise + 0.5}]
            set layer metal7
        }
        if {[Collides $net $dx1 $start $dx2 $edge $drops]} {
            error "the top drop of $net at x = $dx1 meets another drop"
        }
        wire metal7 $dx1 $start $dx2 $edge
        if {$layer ne "metal7"} {
            via $layer metal7 [expr {$px1 + 0.5}] [expr {$py1 + 0.5}] [expr {$px2 - 0.5}] [expr {$py2 - 0.5}]
        }
        lappend drops [list $net $dx1 $start $dx2 $edge]
        dict set labels $net [list metal7 $dx1 [expr {$edge - 2.0}] $dx2 $edge]
    }
    return $labels
}

# A rail drop's via pads stand up to 0.4 um wider than the drop, so the
# TopMetal2 spacing of 2 um is kept with that much to spare.
proc bitra_layout::Collides {net x1 y1 x2 y2 drops} {
    set space 2.5
    foreach other $drops {
        lassign $other other_net ox1 oy1 ox2 oy2
        if {$other_net ne $net && $x1 < $ox2 + $space && $ox1 < $x2 + $space && $y1 < $oy2 + $space && $oy1 < $y2 + $space} {
            return 1
        }
    }
    return 0
}

# Trim lines and the detector enable out through the bottom edge on Metal4
# The trim lines leave the bank bus straight down. det_en runs from the
# detector over the stages, down the gap between stage 1 and stage 2 and
# between the resonator halves, which holds no RF line, crossing the bus
# lines on the layer above them.
proc bitra_layout::bottom_lines {placed row} {
    variable trim_x
    variable rails
    lassign $row left bottom right top
    set count 0
    foreach {net sides} $rails {
        incr count [expr {"down" in $sides}]
    }
    set edge [expr {$bottom - 8 - 10 * ($count - 1) - 4}]
    set labels [dict create]
    dict for {net x} $trim_x {
        lassign [dict get $placed bitra_filter $net] layer lx1 ly1 lx2 ly2
        set x [expr {$lx1 + $x}]
        set top_y [expr {($ly1 + $ly2) / 2.0}]
        via metal3 metal4 [expr {$x - 0.25}] [expr {$top_y - 0.25}] [expr {$x + 0.25}] [expr {$top_y + 0.25}]
        wire metal4 [expr {$x - 0.3}] $edge [expr {$x + 0.3}] [expr {$top_y + 0.3}]
        dict set labels $net [list metal4 [expr {$x - 0.3}] $edge [expr {$x + 0.3}] [expr {$edge + 1.0}]]
    }

    lassign [dict get $placed bitra_detector det_en] layer ex1 ey1 ex2 ey2
    lassign [dict get $placed bitra_stage1 bounds] - - s1x2
    lassign [dict get $placed bitra_stage2 bounds] s2x1
    if {$s2x1 - $s1x2 < 2.0} {
        error [format "stage 1 and stage 2 leave %.2f um between them for det_en" [expr {$s2x1 - $s1x2}]]
    }
    set x [expr {($s1x2 + $s2x1) / 2.0}]
    set y [expr {($ey1 + $ey2) / 2.0}]
    via $layer metal4 [expr {$ex1 + 0.2}] [expr {$y - 0.25}] [expr {$ex1 + 0.7}] [expr {$y + 0.25}]
    wire metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$ex1 + 0.76}] [expr {$y + 0.3}]
    wire metal4 [expr {$x - 0.3}] $edge [expr {$x + 0.3}] [expr {$y + 0.3}]
    dict set labels det_en [list metal4 [expr {$x - 0.3}] $edge [expr {$x + 0.3}] [expr {$edge + 1.0}]]
    return $labels
}

proc bitra_layout::middle_x {spec} {
    expr {([lindex $spec 1] + [lindex $spec 3]) / 2.0}
}

# A vertical metal6 line of the given width from a lower pin's middle to an
# upper one's, with a plane under the part between them
proc bitra_layout::vertical_link {lower upper width} {
    set x [expr {([middle_x $lower] + [middle_x $upper]) / 2.0}]
    set y1 [expr {([lindex $lower 2] + [lindex $lower 4]) / 2.0}]
    set y2 [expr {([lindex $upper 2] + [lindex $upper 4]) / 2.0}]
    wire metal6 [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
    plane [expr {$x - $width / 2.0 - 1.5}] [expr {[lindex $lower 4] + 0.5}] \
        [expr {$x + $width / 2.0 + 1.5}] [expr {[lindex $upper 2] - 0.5}] \
        [expr {$x + $width / 2.0 + 0.3}] [expr {[lindex $lower 4] + 0.7}]
}

proc bitra_layout::middle_y {spec} {
    expr {([lindex $spec 2] + [lindex $spec 4]) / 2.0}
}

# The RF lines between the blocks. Each length runs between the middles of
# its two ends and holds the via stacks and risers at both.
proc bitra_layout::link_routes {placed} {
    set c2 [dict get $placed bitra_stage1 c2]
    set r1 [dict get $placed bitra_stage1 tap_r1]
    set a [dict get $placed bitra_filter a]
    # Stage 1 stands upside down, so the extraction lists R1's ends the other way round.
    route c2 c2 r1 metal6 [expr {abs([middle_x $r1] - [middle_x $c2]) + 3.5 + [stack metal2 metal6]}] 2.3 \
        {{rppd {w 0.5u l 2.62u} {c2 vtank1 vss} 0 1}}
    route c2 c2 afeed metal6 [expr {abs([middle_y $c2] - [middle_y $a]) + 3.5 + [stack metal2 metal6]}] 3.0 {}

    set b_filter [dict get $placed bitra_filter b]
    set b_stage [dict get $placed bitra_stage2 b]
    route b b afeed metal6 [expr {abs([middle_y $b_stage] - [middle_y $b_filter]) + [stack metal1 metal6]}] 3.0 {}

}

# Both banks' buses as ladders, one segment between neighbouring taps, the
# fixed Cp at the feed, and the resonator straps. Bank 2 is bank 1 mirrored,
# so the lengths are the same.
proc bitra_layout::filter_routes {} {
    variable filter_geometry
    dict with filter_geometry {}
    lassign $sides fixed u0 u1 u2 u3
    set units [list $u0 $u1 $u2 $u3]
    foreach {bank a_net b_net m_net} {1 c2 p1 m1 2 b p2 m2} {
        set inner xfilter_xbank$bank
        set cpf [list cap_cmim [list w ${fixed}u l ${fixed}u] [list $a_net $b_net]]
        route $a_net afeed cpf metal6 $cpf_drop 3.0 [list [list {*}$cpf 0 1]]
        route $b_net $b_net cpf metal5 $tab 3.0 [list [list {*}$cpf 1 1]]
        route $b_net $b_net jbus metal5 $strap $strap_width {}
        foreach {net from} [list $a_net afeed $b_net jbus] {
            set x $cpf_x
            for {set bit 3} {$bit >= 0} {incr bit -1} {
                set side [lindex $units $bit]
                set tap_x [lindex $branch_x $bit]
                if {$net eq $a_net} {
                    set group [list cap_cmim [list w ${side}u l ${side}u] [list $a_net ${inner}_x$bit] 0 [expr {1 << $bit}]]
                } else {
                    set group [list cap_cmim [list w ${side}u l ${side}u] [list ${inner}_y$bit $b_net] 1 [expr {1 << $bit}]]
                }
                # both buses carry their current on TopMetal1
                set layer metal6
                set width $bus_width
                route $net $from bit$bit $layer [expr {$x - $tap_x}] $width [list $group]
                set from bit$bit
                set x $tap_x
            }
        }
        route $b_net $b_net c2cap metal6 [expr {$width_bank - $cpf_x + $c2_x}] 1.7 \
            [list [list cap_cmim [list w ${c2_side}u l ${c2_side}u] [list $b_net $m_net] 0 1]]
        route $b_net c2cap c1cap metal6 [expr {$c1_x - $c2_x}] 1.7 \
            [list [list cap_cmim [list w ${c1_side}u l ${c1_side}u] [list $b_net vss] 0 1]]
    }
}

# main
units microns
set root [file dirname $layout_dir]
set output [file join $root build layout]
if {[catch {
    set values [bitra_layout::read_values [file join $root circuits filter_values.spice]]
    bitra_layout::draw_core $values [file join $root circuits]
    bitra_layout::write_gds bitra_core [file join $output bitra_core_raw.gds]
    bitra_layout::write_routes [file join $output routes.txt] \
        "# Generated by layout/bitra_core.tcl from circuits/ and circuits/filter_values.spice; do not edit"
} message]} {
    puts stderr "bitra_core.tcl: $message"
    puts stderr $errorInfo
    exit 1
}
quit -noprompt
