# Test-mode detector layout: follower and replica in a cross quad over their sinks

# An Nx=1 npn13G2 centred on its emitter; orientation v turns the base bar up
proc bitra_layout::npn_at {name cx cy {orient 0}} {
    set y [expr {$orient eq "v" ? $cy - 3.71 : $cy - 3.26}]
    set pins [npn $name [expr {$cx - 3.28}] $y 1 $orient]
    lassign [centre [lrange [dict get $pins e] 1 4]] ex ey
    if {abs($ex - $cx) > 0.02 || abs($ey - $cy) > 0.02} {
        error "npn $name: emitter at $ex $ey, wanted $cx $cy"
    }
    return $pins
}

proc bitra_layout::emitter_up {pins} {
    lassign [centre [lrange [dict get $pins e] 1 4]] x y
    via metal2 metal3 [expr {$x - 0.5}] [expr {$y - 0.35}] [expr {$x + 0.5}] [expr {$y + 0.35}]
    return [list $x $y]
}

# Bar of an npn terminal, extended on metal1 to y
proc bitra_layout::extend {pins terminal x1 x2 y} {
    lassign [dict get $pins $terminal] layer bx1 by1 bx2 by2
    if {$y < $by1} {
        wire metal1 $x1 $y $x2 $by2
    } else {
        wire metal1 $x1 $by1 $x2 $y
    }
}

proc bitra_layout::draw_detector {values} {
    start_cell bitra_detector
    set ports [dict create]

    # floor plan
    set pitch 7.2
    set xc 45.4
    set columns {}
    for {set k 0} {$k < 4} {incr k} {
        lappend columns [expr {$xc + ($k - 1.5) * $pitch}]
    }
    lassign $columns x0 x1 x2 x3
    set left_join [expr {$x0 - 4.6}]
    set right_join [expr {$x3 + 4.6}]
    set y_sb 22.0
    set y_sa [expr {$y_sb + 7.6}]
    set y_fb [expr {$y_sa + 10.0}]
    set y_fa [expr {$y_fb + 7.6}]
    set y_fgap [expr {($y_fa + $y_fb) / 2.0}]
    set y_sgap [expr {($y_sa + $y_sb) / 2.0}]
    set top [expr {$y_fa + 12.0}]
    set width [expr {2 * $xc}]

    # follower quad: A B over B A, with dummies at both row ends
    set follower [dict create]
    foreach {y orient names} [list $y_fa 0 {xqfa0 xqd1 xqr1 xqfa3} \
            $y_fb v {xqfb0 xqr2 xqd2 xqfb3}] {
        foreach name $names x $columns {
            dict set follower $name [npn_at $name $x $y $orient]
        }
    }

    # sink quad, each sink under its own device's emitter
    set sink [dict create]
    foreach {y orient names} [list $y_sa 0 {xqsa0 xqsr1 xqsd1 xqsa3} \
            $y_sb v {xqsb0 xqsd2 xqsr2 xqsb3}] {
        foreach name $names x $columns {
            dict set sink $name [npn_at $name $x $y $orient]
        }
    }

    # Dummies have collector, base and emitter on vss, so that LVS drops them.
    set y_link 13.0
    foreach x [list $x0 $x3] {
        wire metal1 [expr {$x - 0.3}] $y_link [expr {$x + 0.3}] [expr {$y_fa + 1.25}]
    }
    wire metal1 22.6 $y_link [expr {$x0 + 0.3}] [expr {$y_link + 0.6}]
    wire metal1 [expr {$x3 - 0.3}] $y_link [expr {$width - 22.6}] [expr {$y_link + 0.6}]
    wire metal1 22.6 0 23.2 [expr {$y_link + 0.6}]
    wire metal1 [expr {$width - 23.2}] 0 [expr {$width - 22.6}] [expr {$y_link + 0.6}]

    # follower bases: bd on the upper track of the gap, br on the lower
    set bd_track [list [expr {$y_fgap + 0.3}] [expr {$y_fgap + 0.9}]]
    set br_track [list [expr {$y_fgap - 0.9}] [expr {$y_fgap - 0.3}]]
    wire metal3 27.5 [lindex $bd_track 0] [expr {$x2 + 1.0}] [lindex $bd_track 1]
    wire metal3 [expr {$x1 - 1.0}] [lindex $br_track 0] [expr {$width - 27.5}] [lindex $br_track 1]
    foreach {name offset track} [list xqd1 0 $bd_track xqr2 0 $br_track \
            xqr1 -0.6 $br_track xqd2 0.6 $bd_track] {
        set pins [dict get $follower $name]
        lassign [centre [lrange [dict get $pins b] 1 4]] bx by
        set x [expr {$bx + $offset}]
        lassign $track t1 t2
        extend $pins b [expr {$x - 0.3}] [expr {$x + 0.3}] [expr {$by < $t1 ? $t2 : $t1}]
        via metal1 metal3 [expr {$x - 0.2}] [expr {$t1 + 0.1}] [expr {$x + 0.2}] [expr {$t2 - 0.1}]
    }

    # follower collectors to vdd rails above and below the quad
    set rail_a [list [expr {$y_fa + 1.7}] [expr {$y_fa + 2.3}]]
    set rail_b [list [expr {$y_fb - 2.3}] [expr {$y_fb - 1.7}]]
    wire metal1 [expr {$x1 - 0.9}] [lindex $rail_a 0] [expr {$x2 + 0.9}] [lindex $rail_a 1]
    wire metal1 [expr {$x1 - 0.9}] [lindex $rail_b 0] [expr {$x2 + 0.9}] [lindex $rail_b 1]
    foreach {name rail} [list xqd1 $rail_a xqr1 $rail_a xqr2 $rail_b xqd2 $rail_b] {
        set pins [dict get $follower $name]
        lassign [dict get $pins c] layer cx1 cy1 cx2 cy2
        if {[lindex $rail 0] > $cy2} {
            wire metal1 $cx1 $cy1 $cx2 [lindex $rail 1]
        } else {
            wire metal1 $cx1 [lindex $rail 0] $cx2 $cy2
        }
    }
    via metal1 metal2 [expr {$xc - 0.25}] [expr {[lindex $rail_b 0] + 0.1}] \
        [expr {$xc + 0.25}] [expr {[lindex $rail_b 1] - 0.1}]
    via metal1 metal2 [expr {$xc - 0.25}] [expr {[lindex $rail_a 0] + 0.1}] \
        [expr {$xc + 0.25}] [expr {[lindex $rail_a 1] - 0.1}]
    wire metal2 [expr {$xc - 0.3}] [lindex $rail_b 0] [expr {$xc + 0.3}] [expr {$top - 1.0}]

    # follower emitters: upper row up to the top tracks
    set emitter_top [list [expr {$y_fa + 3.4}] [expr {$y_fa + 4.0}]]
    foreach {name track_x1 track_x2} [list xqd1 $left_join $x1 xqr1 $x2 $right_join] {
        lassign [emitter_up [dict get $follower $name]] ex ey
        wire metal3 [expr {$ex - 0.3}] $ey [expr {$ex + 0.3}] [lindex $emitter_top 1]
        via metal3 metal4 [expr {$ex - 0.25}] [expr {[lindex $emitter_top 0] + 0.1}] \
            [expr {$ex + 0.25}] [expr {[lindex $emitter_top 1] - 0.1}]
        wire metal4 [expr {$track_x1 - 0.4}] [lindex $emitter_top 0] [expr {$track_x2 + 0.4}] [lindex $emitter_top 1]
    }

    # lower row straight down to the sink collectors, with a mid track to each join
    set mid_p [list [expr {$y_sa + 5.6}] [expr {$y_sa + 6.2}]]
    set mid_n [list [expr {$y_sa + 4.0}] [expr {$y_sa + 4.6}]]
    foreach {name sink_name track track_x1 track_x2} [list xqr2 xqsr1 $mid_n $x1 $right_join \
            xqd2 xqsd1 $mid_p $left_join $x2] {
        lassign [emitter_up [dict get $follower $name]] ex ey
        set sink_pins [dict get $sink $sink_name]
        lassign [dict get $sink_pins c] layer cx1 cy1 cx2 cy2
        wire metal1 $cx1 $cy1 $cx2 [expr {$y_sa + 2.6}]
        via metal1 metal3 [expr {$ex - 0.25}] [expr {$y_sa + 1.9}] [expr {$ex + 0.25}] [expr {$y_sa + 2.4}]
        wire metal3 [expr {$ex - 0.3}] [expr {$y_sa + 1.84}] [expr {$ex + 0.3}] $ey
        via metal3 metal4 [expr {$ex - 0.25}] [expr {[lindex $track 0] + 0.1}] \
            [expr {$ex + 0.25}] [expr {[lindex $track 1] - 0.1}]
        wire metal4 [expr {$track_x1 - 0.4}] [lindex $track 0] [expr {$track_x2 + 0.4}] [lindex $track 1]
    }

    # lower sink collectors to the bottom tracks
    set collector_bottom [list [expr {$y_sb - 3.0}] [expr {$y_sb - 2.4}]]
    foreach {name track_x1 track_x2} [list xqsd2 $left_join $x1 xqsr2 $x2 $right_join] {
        set pins [dict get $sink $name]
        lassign [dict get $pins c] layer cx1 cy1 cx2 cy2
        set x [expr {($cx1 + $cx2) / 2.0}]
        wire metal1 [expr {$x - 0.4}] [lindex $collector_bottom 0] [expr {$x + 0.4}] $cy2
        via metal1 metal4 [expr {$x - 0.25}] [expr {[lindex $collector_bottom 0] + 0.05}] \
            [expr {$x + 0.25}] [expr {[lindex $collector_bottom 1] - 0.05}]
        wire metal4 [expr {$track_x1 - 0.4}] [lindex $collector_bottom 0] [expr {$track_x2 + 0.4}] \
            [lindex $collector_bottom 1]
    }

    # joins: det_p on the left, det_n on the right
    foreach x [list $left_join $right_join] {
        wire metal4 [expr {$x - 0.4}] [lindex $collector_bottom 0] [expr {$x + 0.4}] [lindex $emitter_top 1]
    }

    # sink bases on one vdet track, out to the bottom on metal4
    set vdet_track [list [expr {$y_sgap - 0.3}] [expr {$y_sgap + 0.3}]]
    wire metal1 [expr {$x1 - 0.9}] [lindex $vdet_track 0] [expr {$x2 + 0.9}] [lindex $vdet_track 1]
    foreach name {xqsr1 xqsd1 xqsd2 xqsr2} {
        set pins [dict get $sink $name]
        lassign [dict get $pins b] layer bx1 by1 bx2 by2
        if {$by1 > $y_sgap} {
            wire metal1 $bx1 [lindex $vdet_track 0] $bx2 $by2
        } else {
            wire metal1 $bx1 $by1 $bx2 [lindex $vdet_track 1]
        }
    }
    via metal1 metal4 [expr {$xc - 0.25}] [expr {[lindex $vdet_track 0] + 0.05}] \
        [expr {$xc + 0.25}] [expr {[lindex $vdet_track 1] - 0.05}]
    wire metal4 [expr {$xc - 0.3}] 0 [expr {$xc + 0.3}] [lindex $vdet_track 1]
    dict set ports vdet [pin vdet metal4 [expr {$xc - 0.3}] 0 [expr {$xc + 0.3}] 1.0]

    # sink emitters out to their resistors, beside the quad
    set sd_track {15.5 16.1}
    set sr_track {16.7 17.3}
    foreach {name resistor x_res track} [list xqsr1 xrer1 25.0 $sr_track xqsd2 xred2 27.0 $sd_track \
            xqsd1 xred1 [expr {$width - 25.0}] $sd_track xqsr2 xrer2 [expr {$width - 27.0}] $sr_track] {
        lassign [emitter_up [dict get $sink $name]] ex ey
        wire metal3 [expr {min($ex, $x_res) - 0.3}] [expr {$ey - 0.3}] [expr {max($ex, $x_res) + 0.3}] \
            [expr {$ey + 0.3}]
        set pins [rppd $resistor [expr {$x_res - 0.25}] [expr {$ey - 3.26 - 0.43 - 0.24}] 0.5 3.26]
        lassign [dict get $pins r1] layer rx1 ry1 rx2 ry2
        via metal2 metal3 [expr {$x_res - 0.15}] [expr {$ey - 0.15}] [expr {$x_res + 0.15}] [expr {$ey + 0.15}]
        lassign [dict get $pins r2] layer rx1 ry1 rx2 ry2
        wire metal2 $rx1 [expr {[lindex $track 0] + 0.05}] $rx2 $ry2
        via metal2 metal3 [expr {$x_res - 0.15}] [expr {[lindex $track 0] + 0.15}] \
            [expr {$x_res + 0.15}] [expr {[lindex $track 1] - 0.15}]
    }
    wire metal3 24.0 [lindex $sd_track 0] [expr {$width - 24.0}] [lindex $sd_track 1]
    wire metal3 24.0 [lindex $sr_track 0] [expr {$width - 24.0}] [lindex $sr_track 1]

    # enable switches and keep-alive diodes, sd on the left and sr on the right
    wire metal1 0 0 $width 1.5
    dict set ports vss [pin vss metal1 0 0 2.0 1.5]
    foreach x [list 5.0 [expr {$width - 6.0}]] {
        ptap $x 0.4 [expr {$x + 1.0}] 1.1
    }
    wire metal2 0 2.0 [expr {$xc + 5.3}] 2.6
    dict set ports det_en [pin det_en metal2 0 2.0 2.0 2.6]
    foreach {side switch keep track} [list -1 xmd xmkd $sd_track 1 xmr xmkr $sr_track] {
        set xs [expr {$xc + $side * 5.0}]
        set ys 6.0
        nmos $switch [expr {$xs - 0.66}] [expr {$ys - 2.37}] 4 0.13 2
        # ends to vss on the lower half, the shared middle to its node on the upper half
        foreach k {-1 1} {
            box values {*}[normal_box [expr {$xs + $k * 0.51 - 0.1}] [expr {$ys - 1.805}] \
                [expr {$xs + $k * 0.51 + 0.1}] [expr {$ys - 0.2}]]
            paint via2
        }
        wire metal3 [expr {$xs - 0.61}] 0.2 [expr {$xs + 0.61}] [expr {$ys - 0.2}]
        via metal1 metal3 [expr {$xs - 0.5}] 0.3 [expr {$xs + 0.5}] 1.2
        box values {*}[normal_box [expr {$xs - 0.1}] [expr {$ys + 0.1}] [expr {$xs + 0.1}] [expr {$ys + 1.805}]]
        paint via2
        wire metal3 [expr {$xs - 0.1}] [expr {$ys + 0.1}] [expr {$xs + 0.1}] [expr {$ys + 1.9}]
        # gates: both pad rows joined, the lower one down to det_en
        foreach sign {-1 1} {
            wire metal2 [expr {$xs - 0.455}] [expr {$ys + $sign * 2.075}] [expr {$xs + 0.455}] \
                [expr {$ys + $sign * 2.365}]
            wire metal1 [expr {$xs - 0.47}] [expr {$ys + $sign * 2.115}] [expr {$xs + 0.47}] \
                [expr {$ys + $sign * 2.325}]
        }
        wire metal2 [expr {$xs - 0.3}] 2.0 [expr {$xs + 0.3}] [expr {$ys - 2.075}]

        # keep-alive: drain and gate on the node, source to vss. Its gate is
        # contacted once in the middle, because the generator's full-length
        # gate bars come closer than 0.18 um to the contacts of so narrow a device.
        set xk [expr {$xs + $side * 8.03}]
        nmos_with $keep [expr {$xk - 5.37}] [expr {$ys - 0.255}] 0.15 10 1 0 topc 0 botc 0
        set inward [expr {-$side}]
        set drain [expr {$xk + $inward * 5.22}]
        set source [expr {$xk - $inward * 5.22}]
        foreach end [list $drain $source] {
            wire metal1 [expr {$end - 0.15}] [expr {$ys - 0.15}] [expr {$end + 0.15}] [expr {$ys + 0.15}]
        }
        wire poly [expr {$xk - 0.4}] [expr {$ys + 0.2}] [expr {$xk + 0.4}] [expr {$ys + 1.15}]
        wire pc [expr {$xk - 0.2}] [expr {$ys + 0.75}] [expr {$xk + 0.2}] [expr {$ys + 1.15}]
        via metal1 metal2 [expr {$xk - 0.15}] [expr {$ys + 0.8}] [expr {$xk + 0.15}] [expr {$ys + 1.1}]
        wire metal2 [expr {min($xk, $drain) - 0.21}] [expr {$ys + 0.74}] [expr {max($xk, $drain) + 0.21}] [expr {$ys + 1.16}]
        wire metal2 [expr {$drain - 0.15}] [expr {$ys - 0.145}] [expr {$drain + 0.15}] [expr {$ys + 1.16}]
        via metal2 metal3 [expr {$drain - 0.1}] [expr {$ys + 0.8}] [expr {$drain + 0.1}] [expr {$ys + 1.1}]
        wire metal3 [expr {$drain - 0.3}] [expr {$ys + 0.74}] [expr {$drain + 0.3}] [expr {$ys + 1.9}]
        set outer [expr {$source - $inward * 0.1}]
        wire metal2 [expr {$outer - 0.3}] [expr {$ys - 0.3}] [expr {$outer + 0.3}] [expr {$ys + 0.3}]
        via metal2 metal3 [expr {$outer - 0.15}] [expr {$ys - 0.2}] [expr {$outer + 0.15}] [expr {$ys + 0.2}]
        wire metal3 [expr {$outer - 0.35}] 0.2 [expr {$outer + 0.35}] [expr {$ys + 0.26}]
        via metal1 metal3 [expr {$outer - 0.25}] 0.3 [expr {$outer + 0.25}] 1.2

        # up to the node track; sr crosses the sd track on metal4
        foreach x [list $xs $drain] {
            if {$side < 0} {
                wire metal3 [expr {$x - 0.3}] [expr {$ys + 1.9}] [expr {$x + 0.3}] [lindex $track 1]
            } else {
                wire metal3 [expr {$x - 0.3}] [expr {$ys + 1.9}] [expr {$x + 0.3}] 14.9
                via metal3 metal4 [expr {$x - 0.25}] 14.3 [expr {$x + 0.25}] 14.8
                wire metal4 [expr {$x - 0.3}] 14.24 [expr {$x + 0.3}] [lindex $track 1]
                via metal3 metal4 [expr {$x - 0.25}] [expr {[lindex $track 0] + 0.05}] \
                    [expr {$x + 0.25}] [expr {[lindex $track 1] - 0.05}]
            }
        }
    }

    # output capacitors, top plates over metal4 to the joins
    set plate 21.2
    foreach {side cap join pin_name} [list -1 xcd $left_join det_p 1 xcr $right_join det_n] {
        set x1 [expr {$side < 0 ? 0.5 : $width - 0.5 - $plate}]
        set x2 [expr {$x1 + $plate}]
        cap_cmim $cap $x1 14.5 20 20
        set island [expr {$side < 0 ? 23.05 : $width - 23.05}]
        via metal4 metal6 [expr {$island - 0.45}] 29.6 [expr {$island + 0.45}] 30.5
        if {$side < 0} {
            wire metal6 [expr {$x2 - 1.7}] 29.2 [expr {$island + 0.85}] 30.9
            wire metal4 [expr {$island - 0.5}] 29.7 [expr {$join + 0.4}] 30.4
        } else {
            wire metal6 [expr {$island - 0.85}] 29.2 [expr {$x1 + 1.7}] 30.9
            wire metal4 [expr {$join - 0.4}] 29.7 [expr {$island + 0.5}] 30.4
        }
        set pin_x [expr {$side < 0 ? $x1 + 1.2 : $x2 - 3.2}]
        dict set ports $pin_name [pin $pin_name metal6 $pin_x 24.0 [expr {$pin_x + 2.0}] 26.0]
        set tab [expr {$side < 0 ? $x2 - 3.5 : $x1 + 1.5}]
        wire metal5 $tab 0.2 [expr {$tab + 2.0}] 14.6
        via metal1 metal5 [expr {$tab + 0.1}] 0.3 [expr {$tab + 1.9}] 1.2
    }

    # base feeds from vdd, tap and dummy capacitors at the top corners
    set feed_length 6.4
    set feed_bottom [expr {52.3 - $feed_length}]
    foreach {side resistor x_res x_node} [list -1 xrbd 26.0 28.0 1 xrbr [expr {$width - 26.0}] [expr {$width - 28.0}]] {
        set pins [rppd $resistor [expr {$x_res - 0.25}] $feed_bottom 0.5 $feed_length]
        lassign [dict get $pins r1] layer rx1 ry1 rx2 ry2
        wire metal2 [expr {min($x_res, $xc) - 0.3}] [expr {$ry1 - 0.05}] [expr {max($x_res, $xc) + 0.3}] [expr {$ry2 + 0.05}]
        lassign [dict get $pins r2] layer rx1 ry1 rx2 ry2
        via metal2 metal3 [expr {$x_res - 0.15}] [expr {$ry1 + 0.035}] [expr {$x_res + 0.15}] [expr {$ry2 - 0.035}]
        wire metal3 [expr {min($x_res, $x_node) - 0.3}] [expr {$ry1 - 0.03}] [expr {max($x_res, $x_node) + 0.3}] \
            [expr {$ry2 + 0.03}]
        # the node's track runs down across its base track in the gap
        wire metal3 [expr {$x_node - 0.3}] [expr {min($ry1 - 0.03, $y_fgap - 1.0)}] [expr {$x_node + 0.3}] [expr {$top - 2.2}]
        via metal3 metal5 [expr {$x_node - 0.3}] [expr {$top - 3.0}] [expr {$x_node + 0.3}] [expr {$top - 2.3}]
    }
    via metal2 metal6 [expr {$xc - 0.45}] [expr {$top - 1.9}] [expr {$xc + 0.45}] [expr {$top - 1.0}]
    dict set ports vdd [pin vdd metal6 [expr {$xc - 0.85}] [expr {$top - 2.3}] [expr {$xc + 0.85}] [expr {$top - 0.6}]]

    # tap: rf_out on the top plate, bd on the bottom plate
    # at the left edge, so that rf_out meets the tap as it enters the block
    set tap_side 4.7
    set tap_x 1.0
    set tap_y [expr {$top - 1.7 - $tap_side}]
    cap_cmim xctap $tap_x $tap_y $tap_side $tap_side
    wire metal5 [expr {$tap_x + 3.0}] [expr {$top - 3.06}] 28.36 [expr {$top - 2.24}]
    dict set ports rf_out [pin rf_out metal6 [expr {$tap_x + 0.35}] [expr {$top - 4.3}] \
        [expr {$tap_x + 3.35}] $top]

    # dummy capacitor: br on the top plate, bottom plate down to the det_n capacitor
    set dummy_x [expr {$width - 22.0 - 3.7}]
    cap_cmim xcdum $dummy_x $tap_y $tap_side $tap_side
    set node [expr {$width - 28.0}]
    via metal3 metal6 [expr {$node - 0.45}] [expr {$top - 3.1}] [expr {$node + 0.45}] [expr {$top - 2.2}]
    wire metal6 [expr {$node - 0.85}] [expr {$top - 3.5}] [expr {$dummy_x + 2.5}] [expr {$top - 1.8}]
    wire metal5 [expr {$dummy_x + 2.2}] 35.0 [expr {$dummy_x + 3.7}] [expr {$tap_y + 0.1}]
    wire metal5 [expr {$dummy_x + 2.2}] 35.0 [expr {$width - 0.5 - $plate + 1.0}] 36.2

    return $ports
}
