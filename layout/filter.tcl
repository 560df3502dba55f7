# Interstage filter layout: two trim banks mirrored about the resonator

# Cap sides on a 10 nm step, because the generator grows the plate from its centre
proc bitra_layout::side {values name} {
    set metres [dict get $values $name]
    return [format %.2f [expr {round($metres * 1e8) / 100.0}]]
}

proc bitra_layout::gate_cap_side {values bit} {
    set gate_um [expr {(1 << $bit) * [dict get $values bitra_w$bit] * 1e6}]
    return [format %.2f [expr {round(sqrt($gate_um * 10 / 1.5) * 100) / 100.0}]]
}

# Branch unit arrays: nx by ny units of the branch side
proc bitra_layout::branch_grid {bit} {
    return [lindex {{1 1} {2 1} {2 2} {4 2}} $bit]
}

# One switch with its node biases. The x comb leaves upwards on metal3, the y
# comb downwards, and the gate leaves the lower gate bar to the right on metal2,
# down a drop centred on drop_x (by default just right of the fingers).
proc bitra_layout::bank_switch {bit xs ys w0 {drop_x {}}} {
    set fingers [expr {1 << $bit}]
    set half_w [expr {$w0 / 2.0}]
    set active [expr {$fingers * 0.255 + 0.15}]
    set out [dict create]

    set origin_x [expr {$xs - $active}]
    set origin_y [expr {$ys - $half_w - 0.37}]
    nmos_with xsw$bit $origin_x $origin_y $w0 0.13 $fingers 0 viasrc 0 viadrn 0

    # gate bars over the finger pads
    set first [expr {$xs - $fingers * 0.255 + 0.255}]
    set last [expr {$xs + $fingers * 0.255 - 0.255}]
    foreach sign {1 -1} {
        set y1 [expr {$ys + $sign * ($half_w + 0.075)}]
        set y2 [expr {$ys + $sign * ($half_w + 0.365)}]
        set m1 [expr {$ys + $sign * ($half_w + 0.115)}]
        set m2 [expr {$ys + $sign * ($half_w + 0.325)}]
        wire metal1 [expr {$first - 0.215}] $m1 [expr {$last + 0.215}] $m2
        wire metal2 [expr {$first - 0.3}] $y1 [expr {$last + 0.3}] $y2
    }
    set gate_x [expr {$xs + $active + 0.6}]
    if {$drop_x ne {}} {
        set gate_x [expr {max($gate_x, $drop_x - 0.25)}]
    }
    wire metal2 $last [expr {$ys - $half_w - 0.365}] [expr {$gate_x + 0.5}] \
        [expr {$ys - $half_w - 0.075}]
    dict set out gate_x [expr {$gate_x + 0.25}]
    dict set out gate_top [expr {$ys - $half_w - 0.075}]

    # drain and source combs
    set strip_end [expr {$half_w - 0.135}]
    set x_bar [list [expr {$ys + $half_w + 0.8}] [expr {$ys + $half_w + 2.0}]]
    set y_bar [list [expr {$ys - $half_w - 2.0}] [expr {$ys - $half_w - 0.8}]]
    set x_right [expr {$xs + 0.8}]
    set y_right $x_right
    # The strips carry metal1 only, and each comb takes the outer 2.5 um of
    # its strips, so that the two combs never run side by side above metal1.
    # Combs along the full strips would put about 40 fF more across the open
    # MSB switch.
    set tap 2.5
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$xs + ($k - $fingers / 2.0) * 0.51}]
        if {$k % 2} {
            set core [normal_box [expr {$x - 0.1}] [expr {$ys + $strip_end - $tap}] \
                [expr {$x + 0.1}] [expr {$ys + $strip_end - 0.06}]]
        } else {
            set core [normal_box [expr {$x - 0.1}] [expr {$ys - $strip_end + 0.06}] \
                [expr {$x + 0.1}] [expr {$ys - $strip_end + $tap}]]
        }
        lassign $core cx1 cy1 cx2 cy2
        wire metal2 $cx1 [expr {$cy1 - 0.06}] $cx2 [expr {$cy2 + 0.06}]
        paint_box via1 $core
        paint_box via2 $core
        if {$k % 2} {
            wire metal3 [expr {$x - 0.1}] [expr {$ys + $strip_end - $tap}] [expr {$x + 0.1}] [lindex $x_bar 1]
            set x_right [expr {max($x_right, $x + 0.1)}]
        } else {
            wire metal3 [expr {$x - 0.1}] [lindex $y_bar 0] [expr {$x + 0.1}] [expr {$ys - $strip_end + $tap}]
            set y_right [expr {max($y_right, $x + 0.1)}]
        }
    }

    # node biases to vss, left of the switch
    set xr [expr {$xs - $active - 1.45}]
    set l_bias 3.0
    set pad [expr {$l_bias / 2.0 + 0.24}]
    set x_mid [expr {([lindex $x_bar 0] + [lindex $x_bar 1]) / 2.0}]
    set y_mid [expr {([lindex $y_bar 0] + [lindex $y_bar 1]) / 2.0}]
    set rx [rhigh xrhx$bit [expr {$xr - 0.25}] [expr {$x_mid - $pad - $l_bias / 2.0 - 0.43}] 0.5 $l_bias]
    set ry [rhigh xrhy$bit [expr {$xr - 0.25}] [expr {$y_mid + $pad - $l_bias / 2.0 - 0.43}] 0.5 $l_bias]
    via metal2 metal3 [expr {$xr - 0.15}] [expr {$x_mid - 0.15}] [expr {$xr + 0.15}] [expr {$x_mid + 0.15}]
    via metal2 metal3 [expr {$xr - 0.15}] [expr {$y_mid - 0.15}] [expr {$xr + 0.15}] [expr {$y_mid + 0.15}]
    wire metal3 [expr {$xr - 0.3}] [lindex $x_bar 0] [expr {max($x_right, $xs + 0.8)}] [lindex $x_bar 1]
    wire metal3 [expr {$xr - 0.3}] [lindex $y_bar 0] [expr {max($y_right, $xs + 0.8)}] [lindex $y_bar 1]

    # vss strip with the substrate tie
    set strip [list [expr {$xr - 1.75}] [expr {$xr - 0.95}]]
    foreach {resistor end} [list $rx r2 $ry r1] {
        lassign [dict get $resistor $end] layer x1 y1 x2 y2
        wire metal2 [expr {$x1 - 0.07}] $y1 [expr {$x2 + 0.07}] $y2
        wire metal1 [lindex $strip 0] [expr {$y1 + 0.03}] [expr {$xr + 0.23}] [expr {$y2 - 0.03}]
    }
    ptap [expr {[lindex $strip 0] + 0.1}] [expr {$ys - 0.5}] [expr {[lindex $strip 1] - 0.1}] [expr {$ys + 0.5}]
    dict set out strip $strip
    dict set out strip_top [expr {[lindex $x_bar 1] - 0.3}]
    return $out
}

# Trim bank, port top on the left end of the upper bus, bot on the right end
# of the lower bus. Returns the levels that the filter continues across.
proc bitra_layout::draw_trim_bank {values} {
    start_cell bitra_trim_bank
    # each bit's finger width; the switch row is as tall as the widest
    set widths [lmap bit {0 1 2 3} {um [dict get $values bitra_w$bit]}]
    set w0 [tcl::mathfunc::max {*}$widths]
    set bus_w [um [dict get $values bitra_bus_w]]
    set units [list [side $values bitra_cu_w] [side $values bitra_cu1_w] \
        [side $values bitra_cu2_w] [side $values bitra_cu3_w]]
    set fixed [side $values bitra_cpf_w]
    set out [dict create]

    # gate caps and rppd feeds, left to right, tops aligned
    set gate_sides {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend gate_sides [gate_cap_side $values $bit]
    }
    set largest [tcl::mathfunc::max {*}$gate_sides]
    set row_top [expr {11.0 + $largest + 1.2}]
    set feed_x {}
    set x 2.0
    for {set bit 0} {$bit < 4} {incr bit} {
        set s [lindex $gate_sides $bit]
        set plate [expr {$s + 1.2}]
        cap_cmim xcg$bit $x [expr {$row_top - $plate}] $s $s
        set xg [expr {$x + $plate + 1.21}]
        lappend feed_x $xg

        # bottom plate down to the vss bar
        wire metal5 [expr {$x + 0.5}] 8.6 [expr {$x + 2.5}] [expr {$row_top - $plate + 0.1}]
        via metal1 metal5 [expr {$x + 0.6}] 8.8 [expr {$x + 2.4}] 10.2
        ptap [expr {$x + 3.0}] 9.0 [expr {$x + 4.0}] 10.0

        # top plate to the gate line
        set stack [via metal2 metal6 [expr {$xg - 0.45}] [expr {$row_top - 2.1}] \
            [expr {$xg + 0.45}] [expr {$row_top - 1.2}]]
        wire metal6 [expr {$x + $plate - 1.5}] [expr {$row_top - 2.5}] [expr {$xg + 0.85}] \
            [expr {$row_top - 0.8}]

        # feed resistor, t end down to its trim line
        set feed [rppd xrg$bit [expr {$xg - 0.25}] 10.85 0.5 3.6]
        lassign [dict get $feed r1] layer fx1 fy1 fx2 fy2
        wire metal2 $fx1 $fy1 $fx2 [lindex $stack 1]
        lassign [dict get $feed r2] layer fx1 fy1 fx2 fy2
        set line_y [expr {2.0 * $bit}]
        wire metal2 $fx1 [expr {$line_y + 0.1}] $fx2 $fy2
        via metal2 metal3 [expr {$xg - 0.3}] [expr {$line_y + 0.2}] [expr {$xg + 0.3}] [expr {$line_y + 0.8}]
        set x [expr {$xg + 2.0}]
    }
    set gate_width [expr {$x - 1.0}]

    # levels above the gate row
    # The p1 bus keeps 2.5 um from the upper vss bar. Its Metal5 strip carries
    # the lower units' plates, and a TopMetal1 strap of the bus width runs
    # along its lower edge, 1.7 um below the units' TopMetal1 plates.
    set vss_upper [list [expr {$row_top + 8.5}] [expr {$row_top + 10.5}]]
    set bus_bottom [expr {$row_top + 13.0}]
    set strap_top [expr {$bus_bottom + $bus_w}]
    set bus_top [expr {$strap_top + 1.7}]
    set high 0
    foreach bit {0 1 2 3} {
        set s [lindex $units $bit]
        set high [expr {max($high, [lindex [array_size $s {*}[branch_grid $bit]] 1])}]
    }
    set y_stack [expr {$bus_top + $high + 3.2}]
    set ys [expr {$y_stack + 0.6 + 0.8 + $w0 / 2.0}]
    set x_stack [expr {$ys + $w0 / 2.0 + 1.4}]
    set top_bus [expr {$x_stack + 2.6 + $high}]

    # columns: each branch with its vss strip in a lane left of its unit
    # arrays and its gate drop in a lane to their right, so that neither runs
    # under a plate, then the fixed part at the resonator end. Bit 3 stands
    # next to the fixed part, because it carries most of the switched current.
    set gap 1.5
    set rf_left 3.0
    set fixed_plate [expr {$fixed + 1.2}]
    set x $rf_left
    set branches {}
    foreach bit {0 1 2 3} {
        set s [lindex $units $bit]
        lassign [array_size $s {*}[branch_grid $bit]] aw ah
        set active [expr {(1 << $bit) * 0.255 + 0.15}]
        set xs [expr {$x + 3.2 + $active}]
        set array_x [expr {$x + 1.3 + $aw / 2.0}]
        set drop_x [expr {max($xs + $active + 0.85, $x + 1.3 + $aw + 0.75)}]
        lappend branches [list $xs $array_x $drop_x]
        set x [expr {$drop_x + 0.65 + $gap}]
    }
    set fixed_left [expr {$x + 0.5}]
    set cx [expr {$fixed_left + $fixed_plate / 2.0}]
    set width [expr {$fixed_left + $fixed_plate + 1.7}]
    # the gate row may reach into the gap between the banks, below the resonator
    set extent [expr {max($width, $gate_width)}]

    # buses and bars
    wire metal5 $rf_left $bus_bottom [expr {$cx + 1.5}] $bus_top
    wire metal6 $rf_left $bus_bottom [expr {$cx + 1.5}] $strap_top
    via metal5 metal6 [expr {$rf_left + 0.4}] [expr {$bus_bottom + 0.4}] [expr {$cx + 1.1}] [expr {$strap_top - 0.4}]
    wire metal1 0 [lindex $vss_upper 0] $extent [lindex $vss_upper 1]
    wire metal1 0 8.5 $extent 10.5
    wire metal1 0.3 8.5 1.5 [lindex $vss_upper 1]
    for {set bit 0} {$bit < 4} {incr bit} {
        wire metal3 0 [expr {2.0 * $bit}] $extent [expr {2.0 * $bit + 1.0}]
    }

    # The fixed Cp hangs from the top bus at the resonator end, so that the
    # RF path through it at every code is a few um long. Its bottom plate
    # leaves on a tab to the p1 via, from which the resonator strap runs on,
    # and the tab runs on down to the lower bus.
    set fixed_bottom [expr {$top_bus + 1.0 - $fixed_plate}]
    set cpf [cap_cmim xcpf $fixed_left $fixed_bottom $fixed $fixed]
    wire metal5 [expr {$cx - 1.5}] [expr {$fixed_bottom - 3.0}] [expr {$cx + 1.5}] [expr {$fixed_bottom + 0.1}]
    set bot_via [via metal5 metal6 [expr {$cx - 0.45}] [expr {$fixed_bottom - 2.5}] \
        [expr {$cx + 0.45}] [expr {$fixed_bottom - 1.6}]]
    set p1_y [expr {$fixed_bottom - 2.05}]

    # The strap down to the lower bus is Metal5 of its own width. Every
    # switched code shares its loss, which damps the chain's upper mode as
    # the Metal5 bus once did, without weighing one bit against another.
    set strap_w [um [dict get $values bitra_strap_w]]
    wire metal5 [expr {$cx - $strap_w / 2.0}] $bus_bottom [expr {$cx + $strap_w / 2.0}] [expr {$fixed_bottom - 2.9}]
    set strap [expr {$p1_y - ($bus_bottom + $bus_w / 2.0)}]
    wire metal6 [expr {$cx - 1.5}] [expr {$top_bus - 1.0}] [expr {$cx + 1.5}] $top_bus

    # TopMetal1 pad over the p1 via, where the macro lands L1's TopVia2 stack
    wire metal6 [expr {$cx - 1.5}] [expr {$p1_y - 2.0}] [expr {$cx + 1.5}] [expr {$p1_y + 0.85}]

    # branches
    set shelves {}
    set top_right [expr {$fixed_left + $fixed_plate}]
    for {set bit 0} {$bit < 4} {incr bit} {
        set s [lindex $units $bit]
        lassign [branch_grid $bit] nx ny
        lassign [array_size $s $nx $ny] aw ah
        lassign [lindex $branches $bit] xs ax drop_x
        set finger [lindex $widths $bit]
        set switch [bank_switch $bit $xs $ys $finger $drop_x]
        # a narrower switch meets its risers nearer the row's middle
        set x_via [expr {$ys + $finger / 2.0 + 1.4}]
        set y_via [expr {$ys - $finger / 2.0 - 1.4}]

        # units on the top side hang from the top bus, on one x plate
        set upper [cap_array xcut$bit $ax [expr {$top_bus - $ah / 2.0}] $s $nx $ny]
        foreach column [dict get $upper tops] {
            lassign $column layer x1 y1 x2 y2
            wire metal6 $x1 $y1 $x2 $top_bus
        }
        lassign [dict get $upper bounds] ux1 uy1 ux2 uy2
        wire metal5 $ux1 $uy1 $ux2 $uy2
        wire metal5 $ux1 [expr {$uy1 - 1.0}] $ux2 $uy1
        via metal3 metal5 [expr {$xs - 0.5}] [expr {$x_via - 0.5}] [expr {$xs + 0.5}] [expr {$x_via + 0.5}]
        wire metal5 [expr {$xs - 0.6}] [expr {$x_via - 0.56}] [expr {$xs + 0.6}] $uy1
        set top_right [expr {max($top_right, $ux2)}]

        # units on the bottom side stand on the bus, on one plate with it
        set lower [cap_array xcub$bit $ax [expr {$bus_top + $ah / 2.0}] $s $nx $ny]
        lassign [dict get $lower bounds] lx1 ly1 lx2 ly2
        wire metal5 $lx1 $bus_bottom $lx2 $ly2
        foreach column [dict get $lower tops] {
            lassign $column layer x1 y1 x2 y2
            wire metal6 $x1 $y1 $x2 [expr {$ly2 + 1.64}]
        }
        set first [lindex [dict get $lower tops] 0]
        set final [lindex [dict get $lower tops] end]
        wire metal6 [lindex $first 1] $ly2 [lindex $final 3] [expr {$ly2 + 1.64}]
        via metal3 metal6 [expr {$xs - 0.45}] [expr {$y_via - 0.45}] [expr {$xs + 0.45}] [expr {$y_via + 0.45}]
        wire metal6 [expr {$xs - 0.85}] $ly2 [expr {$xs + 0.85}] $y_via

        # vss strip down to the upper vss bar
        lassign [dict get $switch strip] sx1 sx2
        wire metal1 $sx1 [lindex $vss_upper 0] $sx2 [dict get $switch strip_top]

        # gate line down to its shelf, across, and down to the gate cap
        set gx [dict get $switch gate_x]
        set fx [lindex $feed_x $bit]
        set shelf [expr {$row_top + 1.0 + 2 * $bit}]
        wire metal2 [expr {$gx - 0.25}] [expr {$shelf + 0.1}] [expr {$gx + 0.25}] [dict get $switch gate_top]
        wire metal3 [expr {min($gx, $fx) - 0.4}] $shelf [expr {max($gx, $fx) + 0.4}] [expr {$shelf + 1.0}]
        via metal2 metal3 [expr {$gx - 0.19}] [expr {$shelf + 0.2}] [expr {$gx + 0.19}] [expr {$shelf + 0.8}]
        via metal2 metal3 [expr {$fx - 0.19}] [expr {$shelf + 0.2}] [expr {$fx + 0.19}] [expr {$shelf + 0.8}]
        wire metal2 [expr {$fx - 0.25}] [expr {$row_top - 1.5}] [expr {$fx + 0.25}] [expr {$shelf + 0.9}]
        if {abs($gx - $fx) < 0.71} {
            # the two drops of one gate net would leave a notch below M2.b: join them
            wire metal2 [expr {min($gx, $fx) - 0.25}] [expr {$shelf + 0.1}] [expr {max($gx, $fx) + 0.25}] [expr {$shelf + 0.9}]
        }
        lappend shelves [list $gx $fx $shelf]
    }
    wire metal6 0 $top_bus $top_right [expr {$top_bus + $bus_w}]

    # ground plane under both buses and the fixed Cp strap, joined to the upper vss bar
    paint_box metal1 [list 0 [lindex $vss_upper 0] $width [expr {$bus_top + 1.0}]]
    paint_box metal1 [list [expr {$cx - 2.5}] [expr {$bus_top + 1.0}] [expr {$cx + 2.5}] [expr {$top_bus - 1.5}]]
    plane 0 [expr {$top_bus - 1.5}] $top_right [expr {$top_bus + $bus_w + 1.76}] 0.2 [expr {$top_bus + 2.2}]

    # a gate line above its shelf must not meet a lower line's drop to its cap
    foreach upper $shelves {
        foreach lower $shelves {
            lassign $upper ux ufx uy
            lassign $lower lx lfx ly
            if {$uy < $ly && abs($ux - $lfx) < 1.2} {
                error "trim bank: gate line at $ux crosses the drop at $lfx"
            }
        }
    }

    dict set out width $width
    dict set out cpf_x $cx
    dict set out strap $strap
    dict set out cpf_drop [expr {$top_bus + $bus_w / 2.0 - ($fixed_bottom + $fixed_plate / 2.0)}]
    dict set out tab [expr {($fixed_bottom + $fixed_plate / 2.0) - $p1_y}]
    dict set out p1_y $p1_y
    dict set out branch_x [lmap branch $branches {lindex $branch 1}]
    dict set out sides [list $fixed {*}$units]
    dict set out extent $extent
    dict set out top_bus [list $top_bus [expr {$top_bus + $bus_w}]]
    dict set out bus_width $bus_w
    dict set out strap_width $strap_w
    dict set out bus [list $bus_bottom $bus_top]
    dict set out vss_upper $vss_upper
    dict set out bot [list metal6 {*}[grow $bot_via 0.4]]
    return $out
}

# Resonator half on the p1 side, from the bank's right end at x0 rightwards;
# the p2 side is drawn as its mirror, without the bias resistors. C2 and C1
# sit level with the p1 via under the fixed Cp, so p1 is a short metal6 strap.
proc bitra_layout::resonator_half {values x0 mirror bank with_bias} {
    set c1 [side $values bitra_c1_w]
    set c2 [side $values bitra_c2_w]
    # the half stands level with the p1 via under the fixed Cp
    set bus_bottom [expr {[dict get $bank p1_y] - 0.85}]
    set reach [expr {[dict get $bank width] - [dict get $bank cpf_x] + 0.85}]
    set vss_top [lindex [dict get $bank vss_upper] 1]
    set out [dict create]
    set suffix [expr {$with_bias ? "a" : "b"}]
    set node [expr {$with_bias ? "p1" : "p2"}]
    set pin [expr {$with_bias ? "m1" : "m2"}]
    # x in the half's own frame, mirrored on the p2 side
    set at [list apply {{x0 mirror x} {expr {$x0 + $mirror * $x}}} $x0 $mirror]

    # C2, p1 strap from the bank into its top plate
    set plate2 [expr {$c2 + 1.2}]
    set c2_left [{*}$at 1.0]
    if {$mirror < 0} {set c2_left [expr {$c2_left - $plate2}]}
    cap_cmim xc2$suffix $c2_left $bus_bottom $c2 $c2
    set c2x [expr {$c2_left + $plate2 / 2.0}]
    set c2y [expr {$bus_bottom + $plate2 / 2.0}]
    set c2_top [expr {$bus_bottom + $plate2}]
    wire metal6 [{*}$at -$reach] $bus_bottom $c2x [expr {$bus_bottom + 1.7}]
    dict set out $node [list metal6 {*}[normal_box [{*}$at -$reach] $bus_bottom \
        [{*}$at [expr {1.7 - $reach}]] [expr {$bus_bottom + 1.7}]]]

    # m pin on a tab above the C2 bottom plate
    set tab [normal_box [{*}$at 1.0] [expr {$c2_top - 0.1}] [{*}$at 2.2] [expr {$c2_top + 0.9}]]
    dict set out $pin [list metal5 {*}$tab]

    # C1 beside C2, bottom plate down to the vss bar
    set plate1 [expr {$c1 + 1.2}]
    set c1_near [expr {1.0 + $plate2 + 1.0}]
    set c1x [{*}$at [expr {$c1_near + $plate1 / 2.0}]]
    set c1y [expr {$bus_bottom + $plate1 / 2.0}]
    cap_array xc1$suffix $c1x $c1y $c1 1 1
    wire metal6 $c2x [expr {$c1y - 0.85}] $c1x [expr {$c1y + 0.85}]
    wire metal5 [expr {$c1x - 0.6}] [expr {$bus_bottom - 1.7}] [expr {$c1x + 0.6}] [expr {$bus_bottom + 0.1}]
    via metal1 metal5 [expr {$c1x - 0.5}] [expr {$bus_bottom - 1.6}] [expr {$c1x + 0.5}] [expr {$bus_bottom - 0.6}]
    wire metal1 [expr {$c1x - 0.5}] [expr {$vss_top - 0.1}] [expr {$c1x + 0.5}] [expr {$bus_bottom - 0.6}]

    if {$with_bias} {
        # m1 and p1 biases lie above C2, their vss ends dropping right of C1
        set l_bias 15.0
        set rm [rhigh xrhm [{*}$at 1.0] [expr {$c2_top + 1.0}] 0.5 $l_bias 270]
        set rp [rhigh xrhp [{*}$at 4.0] [expr {$c2_top + 3.0}] 0.5 $l_bias 270]
        foreach resistor [list $rm $rp] {
            lassign [dict get $resistor r2] layer x1 y1 x2 y2
            if {$x1 < [{*}$at [expr {$c1_near + $plate1 + 1.0}]]} {
                error "resonator: bias drop at $x1 meets C1"
            }
            wire metal1 [expr {$x1 - 0.05}] [expr {$vss_top - 0.1}] [expr {$x2 + 0.05}] [expr {$y2 - 0.03}]
            wire metal2 $x1 [expr {$y1 - 0.07}] $x2 [expr {$y2 + 0.07}]
        }

        # m1 end down to the tab
        lassign [dict get $rm r1] layer x1 y1 x2 y2
        via metal2 metal5 $x1 $y1 $x2 $y2
        wire metal5 [expr {$x1 - 0.06}] [lindex $tab 1] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]

        # p1 end down to the C2 top plate
        lassign [dict get $rp r1] layer x1 y1 x2 y2
        set stack [via metal2 metal6 $x1 $y1 $x2 $y2]
        lassign [centre $stack] px py
        wire metal6 [expr {$px - 0.85}] $c2y [expr {$px + 0.85}] [expr {$py + 0.85}]
    }
    wire metal5 {*}$tab
    dict set out c2_x [expr {abs($c2x - $x0)}]
    dict set out c1_x [expr {abs($c1x - $x0)}]
    return $out
}

proc bitra_layout::draw_filter {values} {
    set bank [draw_trim_bank $values]
    set width [dict get $bank width]
    set overhang [expr {[dict get $bank extent] - $width}]
    # the p1 half's bias drops must pass the p2 half's C1
    set c1_reach [expr {1.0 + [side $values bitra_c2_w] + 1.2 + 1.0 + [side $values bitra_c1_w] + 1.2}]
    set half [expr {max(15.0, $c1_reach + 1.5, (4.0 + 16.3 + 1.5 + $c1_reach) / 2.0, $overhang + 2.5)}]
    # room between the fixed columns for the inner parts of the stages above
    variable clearance
    set feed_end [expr {$width - [dict get $bank cpf_x]}]
    set half [expr {max($half, $clearance / 2.0 - $feed_end)}]
    select top cell
    set bank_right [lindex [box values] 2]
    set middle [expr {$width + $half}]
    set right [expr {$width + 2 * $half}]

    start_cell bitra_filter
    place bitra_trim_bank xbank1 0 0
    place bitra_trim_bank xbank2 [expr {$right + $width - $bank_right}] 0 h
    set ports [dict create]

    # lines across the resonator
    for {set bit 0} {$bit < 4} {incr bit} {
        set y1 [expr {2.0 * $bit}]
        wire metal3 $width $y1 $right [expr {$y1 + 1.0}]
        dict set ports t$bit [pin t$bit metal3 0 $y1 2.0 [expr {$y1 + 1.0}]]
    }
    lassign [dict get $bank vss_upper] vss_bottom vss_top
    wire metal1 $width 8.5 $right 10.5
    wire metal1 $width $vss_bottom $right $vss_top
    wire metal1 [expr {$middle - 1.0}] 8.5 [expr {$middle + 1.0}] $vss_top
    dict set ports vss [pin vss metal1 0 8.5 2.0 10.5]

    # resonator
    set left [resonator_half $values $width 1 $bank 1]
    set other [resonator_half $values $right -1 $bank 0]
    foreach name {p1 m1} {
        dict set ports $name [pin $name {*}[dict get $left $name]]
    }
    variable filter_geometry [dict merge $bank [dict filter $left key c2_x c1_x]]
    dict set filter_geometry width_bank $width
    dict set filter_geometry c1_side [side $values bitra_c1_w]
    dict set filter_geometry c2_side [side $values bitra_c2_w]
    foreach name {p2 m2} {
        dict set ports $name [pin $name {*}[dict get $other $name]]
    }

    # RF ports on the upper buses
    lassign [dict get $bank top_bus] y1 y2
    set feed [dict get $bank cpf_x]
    dict set ports a [pin a metal6 [expr {$feed - 1.5}] $y1 [expr {$feed + 1.5}] $y2]
    set feed [expr {$right + $width - $feed}]
    dict set ports b [pin b metal6 [expr {$feed - 1.5}] $y1 [expr {$feed + 1.5}] $y2]
    return $ports
}
