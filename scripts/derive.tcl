#!/usr/bin/env tclsh
# Sizes the BITRA interstage filter and writes circuits/filter_values.spice

package require Tcl 8.6

namespace eval derive {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pi [expr {acos(-1.0)}]

    variable required {
        zero_ghz target_ghz mid_ghz c1 w0 branch_q_min rh wire_loads routes
        inductor_q inductor_q_ghz corners unit_scales extraction_ghz min_lead_db
    }
    variable step_limit_ghz 0.5
    variable span_margin 1.25
    variable balance_codes 1.0
    variable corner_keys {cap res ports_off ports_on switch}

    # route inductance budget of the filter's path at code 0
    variable path_budget 40e-12

    # cap_cmim at typical: area and perimeter terms, w and l in um; the least
    # side that meets the kit's 1.30 um2 MIM area rule, and the drawing grid
    variable cmim_area 1.5e-15
    variable cmim_edge 0.04e-15
    variable cmim_min_um 1.15
    variable cmim_grid_um 0.01

    # search
    variable cpf_grid {20e-15 30e-15 45e-15 60e-15 70e-15 80e-15 90e-15 100e-15 110e-15 130e-15 150e-15 220e-15 330e-15}
    variable refine_steps 4
    variable cu_max 20e-15
}

lappend auto_path [file join $derive::root lib]
package require bitra::filter_forms
package require bitra::filter_network
package require bitra::pick_rule
package require bitra::measure

# Design file

proc derive::positive {name value} {
    if {![string is double -strict $value] || $value <= 0.0} {
        return -code error "design parameter $name must be a positive number, got \"$value\""
    }
    return $value
}

proc derive::load_design {file} {
    variable required
    if {![file readable $file]} {
        return -code error "design file $file is not readable"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel

    set sandbox [interp create -safe]
    try {
        interp eval $sandbox $text
        set design [dict create]
        foreach name $required {
            if {![interp eval $sandbox [list info exists $name]]} {
                return -code error "design file $file: missing parameter $name"
            }
            dict set design $name [interp eval $sandbox [list set $name]]
        }
        foreach name {extraction_offset_ghz extraction_slope_ghz srf_shift_ghz c2 l_ratio inductor_models switch_scales bus_width_um strap_width_um} {
            if {[interp eval $sandbox [list info exists $name]]} {
                dict set design $name [interp eval $sandbox [list set $name]]
            }
        }
    } on error {message} {
        return -code error $message
    } finally {
        interp delete $sandbox
    }

    # L1 and L2 are either the drawn parts, with C2 solved for the zero, or
    # lumped, with C2 and their ratio given
    if {[dict exists $design inductor_models]} {
        foreach name {c2 l_ratio} {
            if {[dict exists $design $name]} {
                return -code error "design file $file: $name is set by the drawn inductors, so it must not be given with inductor_models"
            }
        }
    } else {
        foreach name {c2 l_ratio} {
            if {![dict exists $design $name]} {
                return -code error "design file $file: missing parameter $name"
            }
        }
    }
    foreach name {zero_ghz target_ghz mid_ghz c2 l_ratio c1 branch_q_min rh inductor_q inductor_q_ghz} {
        if {[dict exists $design $name]} {
            positive $name [dict get $design $name]
        }
    }
    set w0 [dict get $design w0]
    if {$w0 ne "rule"} {
        positive w0 $w0
    }
    if {[dict get $design zero_ghz] <= [dict get $design target_ghz]} {
        return -code error "design file $file: zero_ghz must lie above target_ghz"
    }

    set scales [dict get $design unit_scales]
    if {[catch {llength $scales} count] || $count != 4 || [lindex $scales 0] != 1.0} {
        return -code error "design parameter unit_scales must hold four scales, the first 1.0, got \"$scales\""
    }
    foreach scale $scales {
        positive unit_scales $scale
    }
    if {[dict exists $design switch_scales]} {
        set scales [dict get $design switch_scales]
        if {[catch {llength $scales} count] || $count != 4} {
            return -code error "design parameter switch_scales must hold four scales, got \"$scales\""
        }
        foreach scale $scales {
            positive switch_scales $scale
        }
    }
    foreach name {bus_width_um strap_width_um} {
        if {[dict exists $design $name]} {
            positive $name [dict get $design $name]
        }
    }
    foreach name {extraction_ghz min_lead_db} {
        set value [dict get $design $name]
        if {![string is double -strict $value] || $value < 0.0} {
            return -code error "design parameter $name must be zero or a positive number, got \"$value\""
        }
    }
    foreach name {extraction_offset_ghz extraction_slope_ghz} {
        if {[dict exists $design $name] && ![string is double -strict [dict get $design $name]]} {
            return -code error "design parameter $name must be a number, got \"[dict get $design $name]\""
        }
    }
    if {[dict exists $design srf_shift_ghz]} {
        set value [dict get $design srf_shift_ghz]
        if {![string is double -strict $value] || $value < 0.0} {
            return -code error "design parameter srf_shift_ghz must be zero or a positive number, got \"$value\""
        }
    }

    set base [file dirname [file normalize $file]]
    set corners [dict get $design corners]
    if {[catch {dict size $corners} count] || $count == 0 || ![dict exists $corners typ]} {
        return -code error "design file $file: corners must be a dict of corners that holds typ"
    }
    variable corner_keys
    dict for {corner entry} $corners {
        if {[catch {dict size $entry}]} {
            return -code error "design file $file: corner $corner must be a dict"
        }
        foreach key $corner_keys {
            if {![dict exists $entry $key]} {
                return -code error "design file $file: corner $corner has no $key"
            }
        }
        foreach key {cap res} {
            positive "$key of corner $corner" [dict get $entry $key]
        }
        foreach key {ports_off ports_on switch} {
            dict set corners $corner $key [file join $base [dict get $entry $key]]
        }
    }
    dict set design corners $corners
    dict set design wire_loads [file join $base [dict get $design wire_loads]]
    dict set design routes [file join $base [dict get $design routes]]
    if {[dict exists $design inductor_models]} {
        dict set design inductor_models [file join $base [dict get $design inductor_models]]
    }
    dict set design ports [dict get $corners typ ports_off]
    dict set design switch [dict get $corners typ switch]
    dict set design file [file normalize $file]
    return $design
}

# Sizing

proc derive::cmim_value {side} {
    variable cmim_area
    variable cmim_edge
    expr {$cmim_area*$side*$side + 4.0*$cmim_edge*$side}
}

proc derive::cmim_min {} {
    variable cmim_min_um
    cmim_value $cmim_min_um
}

# Square cap_cmim side for C, um, before rounding
proc derive::cmim_exact_side {c} {
    variable cmim_area
    variable cmim_edge
    set b [expr {4.0*$cmim_edge}]
    expr {(-$b + sqrt($b*$b + 4.0*$cmim_area*$c))/(2.0*$cmim_area)}
}

proc derive::cmim_round {side} {
    variable cmim_grid_um
    variable cmim_min_um
    set side [expr {round($side/$cmim_grid_um)*$cmim_grid_um}]
    if {$side < $cmim_min_um - 1e-9} {
        return -code error [format "a cap_cmim of %.2f um is below the kit minimum of %.2f um" $side $cmim_min_um]
    }
    format %.2f $side
}

# The two unit groups of a branch are in series, so its capacitance is Cu/2
proc derive::branch_width {cu q_min ron_um f} {
    variable pi
    expr {$q_min*2.0*$pi*$f*$ron_um*$cu/2.0}
}

proc derive::branch_q {model {bit 0}} {
    variable pi
    set f [expr {[dict get $model target_ghz]*1e9}]
    set width [expr {[dict get $model w0_um]*[lindex [dict get $model switch_scales] $bit]}]
    set ron [expr {1.0/[dict get $model switch on108_gt_$bit]}]
    set unit [expr {[dict get $model cu]*[lindex [dict get $model unit_scales] $bit]}]
    expr {$width/(2.0*$pi*$f*$ron*$unit/2.0)}
}

# Loss of each bank bit at the target, alone in its branch: the switch's
# on-resistance at the corner's gate level, its ladder path on both buses
# from the route table, and the branch Q with both. Rows {bit switch port
# node q}, ohm.
proc derive::bit_losses {model {bank 1}} {
    variable pi
    set w [expr {2.0*$pi*[dict get $model target_ghz]*1e9}]
    set rows {}
    foreach bit {0 1 2 3} paths [bitra::filter_network::ladder_paths [dict get $model routes] $bank] {
        lassign $paths port node
        set width [expr {[dict get $model w0_um]*(1 << $bit)*[lindex [dict get $model switch_scales] $bit]}]
        set switch [expr {1.0/($width*[dict get $model switch on_gt_$bit])}]
        set c [expr {[dict get $model cu]*[lindex [dict get $model unit_scales] $bit]*(1 << $bit)/2.0}]
        lappend rows [list $bit $switch $port $node [expr {1.0/($w*$c*($switch + $port + $node))}]]
    }
    return $rows
}

# Unit switch width, um: the Q rule, or the design value checked against it.
# The search runs on the exact rule width and round_design puts it on the grid.
proc derive::width_um {model cu} {
    set rule [branch_width $cu [dict get $model branch_q_min] \
                  [dict get $model ron_um_rule] [expr {[dict get $model target_ghz]*1e9}]]
    if {[dict get $model w0_fixed] eq "rule"} {
        return $rule
    }
    set w0 [expr {[dict get $model w0_fixed]*1e6}]
    if {$w0 < $rule} {
        return -code error [format "switch unit width %.2f um gives a branch Q below %g, which needs %.2f um" \
                                $w0 [dict get $model branch_q_min] $rule]
    }
    return $w0
}

proc derive::grid_width {width} {
    format %.2f [expr {ceil($width*100.0 - 1e-6)/100.0}]
}

proc derive::base_model {design} {
    set ports [bitra::filter_network::read_ports [dict get $design ports]]
    lassign $bitra::filter_network::band_ghz low high
    set freqs [dict get $ports freqs]
    if {[lindex $freqs 0] > $low || [lindex $freqs end] < $high} {
        return -code error "port table [dict get $design ports] must cover $low to $high GHz"
    }
    set switch [bitra::filter_network::read_switch [dict get $design switch]]
    set corners [dict create]
    if {[dict exists $design corners]} {
        dict for {corner entry} [dict get $design corners] {
            foreach state {off on} {
                set table [bitra::filter_network::read_ports [dict get $entry ports_$state]]
                set freqs [dict get $table freqs]
                if {[lindex $freqs 0] > $low || [lindex $freqs end] < $high} {
                    return -code error "port table [dict get $entry ports_$state] must cover $low to $high GHz"
                }
                dict set corners $corner ports_$state $table
            }
            dict set corners $corner switch [bitra::filter_network::read_switch [dict get $entry switch]]
            dict set corners $corner cap [dict get $entry cap]
            dict set corners $corner res [dict get $entry res]
        }
    }

    if {[dict exists $design inductor_models]} {
        set parts [drawn_resonator [dict get $design inductor_models]]
        set l1 [dict get $parts l1 l]
        set l2 [dict get $parts l2 l]
        set c2 [bitra::filter_forms::capacitance_for_zero [expr {[dict get $design zero_ghz]*1e9}] [expr {$l1 + $l2}]]
    } else {
        set c2 [dict get $design c2]
        set total [bitra::filter_forms::inductance_for_zero [expr {[dict get $design zero_ghz]*1e9}] $c2]
        set ratio [dict get $design l_ratio]
        set l2 [expr {$total/(1.0 + $ratio)}]
        set l1 [expr {$total - $l2}]
    }

    set model [dict create \
        ports $ports target_ghz [dict get $design target_ghz] mid_ghz [dict get $design mid_ghz] zero_ghz [dict get $design zero_ghz] \
        c1 [dict get $design c1] c2 $c2 \
        q [dict get $design inductor_q] q_hz [expr {[dict get $design inductor_q_ghz]*1e9}] \
        rh [dict get $design rh] \
        wires [expr {[dict exists $design wire_loads] ? [bitra::filter_network::read_wires [dict get $design wire_loads]] : [bitra::filter_network::no_wires]}] \
        routes [expr {[dict exists $design routes] ? [bitra::filter_network::read_routes [dict get $design routes]] : [bitra::filter_network::route_plan {}]}] \
        switch $switch ron_um_rule [expr {1.0/[dict get $switch on108_gt_0]}] \
        branch_q_min [dict get $design branch_q_min] w0_fixed [dict get $design w0] \
        unit_scales [expr {[dict exists $design unit_scales] ? [dict get $design unit_scales] : {1.0 1.0 1.0 1.0}}] corners $corners \
        switch_scales [expr {[dict exists $design switch_scales] ? [dict get $design switch_scales] : {1.0 1.0 1.0 1.0}}] \
        extraction_ghz [expr {[dict exists $design extraction_ghz] ? [dict get $design extraction_ghz] : 0.0}] \
        extraction_offset_ghz [expr {[dict exists $design extraction_offset_ghz] ? [dict get $design extraction_offset_ghz] : 0.0}] \
        extraction_slope_ghz [expr {[dict exists $design extraction_slope_ghz] ? [dict get $design extraction_slope_ghz] : 0.0}] \
        srf_shift_ghz [expr {[dict exists $design srf_shift_ghz] ? [dict get $design srf_shift_ghz] : 0.0}] \
        min_lead_db [expr {[dict exists $design min_lead_db] ? [dict get $design min_lead_db] : 0.0}] \
        cpf 0.0 cu 0.0 w0_um 0.0]
    foreach name {bus_width_um strap_width_um} {
        if {[dict exists $design $name]} {
            dict set model $name [dict get $design $name]
        }
    }
    if {[dict exists $design inductor_models]} {
        dict set model parts $parts
        dict set model l1 $l1
        dict set model l2 $l2
        dict set model r_l1 [dict get $parts l1 r]
        dict set model r_l2 [dict get $parts l2 r]
        return [zero_c2 $model]
    }
    with_inductors $model $l1 $l2
}

proc derive::with_inductors {model l1 l2} {
    dict set model l1 $l1
    dict set model l2 $l2
    dict set model r_l1 [bitra::filter_network::inductor_r $l1 [dict get $model q] [dict get $model q_hz]]
    dict set model r_l2 [bitra::filter_network::inductor_r $l2 [dict get $model q] [dict get $model q_hz]]
    return $model
}

# The bench models of the drawn L1 and L2, with their pin capacitances
proc derive::drawn_resonator {path} {
    package require bitra::inductor 1.0
    if {![file readable $path]} {
        return -code error "inductor models $path are not readable"
    }
    set models [bitra::inductor::read_models $path]
    set parts [dict create]
    foreach name {l1 l2} {
        if {![dict exists $models $name]} {
            return -code error "inductor models $path hold no bitra_part_$name"
        }
        set part [dict get $models $name]
        if {[dict get $part rp] != 0 || [dict get $part rn] != 0} {
            return -code error "bitra_part_$name of $path carries a resistor under a pin, which the filter's network does not hold"
        }
        dict set parts $name $part
    }
    return $parts
}

# C2 that puts the resonator's zero on zero_ghz with the drawn parts' pin
# capacitances and the wiring at m1 and m2, by bisection on log C2
proc derive::zero_c2 {model} {
    set target [expr {[dict get $model zero_ghz]*1e9}]
    set guess [dict get $model c2]
    set low [expr {$guess/3.0}]
    set high [expr {$guess*3.0}]
    foreach c2 [list $low $high] side {above below} {
        dict set model c2 $c2
        set zero [bitra::filter_network::resonator_zero $model [expr {$target/3.0}] [expr {$target*3.0}]]
        if {($side eq "above") != ($zero > $target)} {
            return -code error [format "no C2 from %.1f to %.1f fF puts the zero on %g GHz" \
                [expr {$low*1e15}] [expr {$high*1e15}] [dict get $model zero_ghz]]
        }
    }
    for {set i 0} {$i < 60} {incr i} {
        set c2 [expr {sqrt($low*$high)}]
        dict set model c2 $c2
        set zero [bitra::filter_network::resonator_zero $model [expr {$target/3.0}] [expr {$target*3.0}]]
        if {$zero > $target} {
            set low $c2
        } else {
            set high $c2
        }
    }
    dict set model c2 [expr {sqrt($low*$high)}]
    return $model
}

proc derive::with_bank {model cpf cu} {
    dict set model cpf $cpf
    dict set model cu $cu
    dict set model w0_um [width_um $model $cu]
    foreach bit {0 1 2 3} {
        set q [branch_q $model $bit]
        if {$q < [dict get $model branch_q_min]*(1.0 - 1e-3)} {
            return -code error [format "switch scale %g gives bit %d a branch Q of %.2f, below %g" \
                                    [lindex [dict get $model switch_scales] $bit] $bit $q [dict get $model branch_q_min]]
        }
    }
    return $model
}

# First guess from eqs. (19), (21), (22) and (13), with Y0 = Re of the port
# admittances at the target. Eq. (13) holds for weak coupling only.
proc derive::first_guess {model} {
    variable pi
    set target [expr {[dict get $model target_ghz]*1e9}]
    lassign [bitra::filter_network::port_values [dict get $model ports] [dict get $model target_ghz]] ya yb
    set y0 [expr {([lindex $ya 0] + [lindex $yb 0])/2.0}]
    set c1 [dict get $model c1]
    set c2 [dict get $model c2]
    set l1 [dict get $model l1]
    set l2 [dict get $model l2]

    set ct [expr {-[bitra::filter_forms::odd_susceptance $target 0.0 $c2 $l1 $l2]/(2.0*$pi*$target)}]
    set cpa [expr {$ct - $c1}]
    set guess [dict create y0 $y0 cpa $cpa cp "" cpf "" \
                   passband_hz [bitra::filter_forms::passband_hz $ct $c2 $l1 $l2] cp_peak [expr {$y0/(2.0*$pi*$target)}]]
    if {![catch {bitra::filter_forms::cp_from_cpa $cpa $target $y0} cp]} {
        dict set guess cp $cp
        set cu [cmim_min]
        dict set guess cpf [expr {max($cp - 8.0*$cu, $cu)}]
    }
    return $guess
}

# Cu that puts code 8 on the target at cap typ, for a given Cpf. The centre
# can jump between the humps of an overcoupled response, so the scan looks
# for the first fall through the target and the root must be a true crossing.
proc derive::fit_cu {model cpf} {
    variable cu_max
    set target [dict get $model mid_ghz]
    set a [cmim_min]
    set fa [expr {[bitra::filter_network::centre [with_bank $model $cpf $a] 8 1.0] - $target}]
    while {$a < $cu_max} {
        set b [expr {$a*1.15}]
        set fb [expr {[bitra::filter_network::centre [with_bank $model $cpf $b] 8 1.0] - $target}]
        if {$fa > 0.0 && $fb <= 0.0} {
            return [code8_root $model $cpf $a $fa $b $fb]
        }
        set a $b
        set fa $fb
    }
    return ""
}

# Illinois regula falsi on the code 8 centre against Cu
proc derive::code8_root {model cpf a fa b fb} {
    set target [dict get $model mid_ghz]
    set side 0
    for {set i 0} {$i < 40} {incr i} {
        set c [expr {($a*$fb - $b*$fa)/($fb - $fa)}]
        set fc [expr {[bitra::filter_network::centre [with_bank $model $cpf $c] 8 1.0] - $target}]
        if {abs($fc) < 0.002} {
            return $c
        }
        if {($fc > 0.0) == ($fb > 0.0)} {
            set b $c
            set fb $fc
            if {$side == 1} {
                set fa [expr {$fa/2.0}]
            }
            set side 1
        } else {
            set a $c
            set fa $fc
            if {$side == -1} {
                set fb [expr {$fb/2.0}]
            }
            set side -1
        }
        if {abs($b - $a) < 1e-20} {
            break
        }
    }
    return ""
}

# The model with one corner's port and switch tables, in one detector state
proc derive::corner_model {model corner state} {
    set tables [dict get $model corners $corner]
    dict set model ports [dict get $tables ports_$state]
    dict set model switch [dict get $tables switch]
    dict set model rh [expr {[dict get $model rh]*[dict get $tables res]}]
    return $model
}

# Rows {code centre gain} at every corner, predicted for the extracted core:
# the centre with the detector off, the gain at the target with it on, and
# the tester rule on them. The extracted core's response lies
# extraction_offset_ghz plus extraction_slope_ghz a code above the model's,
# so each code's centre is moved up by that much and its gain is read that
# much below the target. The extracted core may still lie extraction_ghz
# either side, and external inductors at their minimum self-resonance pull
# every centre down by up to srf_shift_ghz, so its pick may lie anywhere that
# window admits.
proc derive::evaluate {model} {
    set target [dict get $model target_ghz]
    set result [dict create target $target]
    dict for {corner tables} [dict get $model corners] {
        set scale [dict get $tables cap]
        set off [corner_model $model $corner off]
        set on [corner_model $model $corner on]
        set rows {}
        for {set code 0} {$code < $bitra::filter_network::code_count} {incr code} {
            set shift [extraction_shift $model $code]
            lappend rows [list $code [expr {[bitra::filter_network::centre $off $code $scale] + $shift}] \
                              [bitra::filter_network::gain_db $on $code $scale [expr {$target - $shift}]]]
        }
        dict set result $corner [corner_entry $rows $target [dict get $model extraction_ghz] [dict get $model min_lead_db] \
            [dict get $model srf_shift_ghz]]
    }
    dict set result extraction_ghz [dict get $model extraction_ghz]
    dict set result srf_shift_ghz [dict get $model srf_shift_ghz]
    return $result
}

# How far the extracted core's response lies above the model's at a code
proc derive::extraction_shift {model code} {
    expr {[dict get $model extraction_offset_ghz] + [dict get $model extraction_slope_ghz]*$code}
}

# The extracted window runs from the codes whose centres cross the target
# plus the allowance and the self-resonance shift (the lowest code it admits)
# to those that cross the target less the allowance (the highest)
proc derive::corner_entry {rows target extraction min_lead {srf 0.0}} {
    dict create rows $rows pick [bitra::pick_rule::pick_check $rows $target $min_lead] reach [bitra::pick_rule::reaches $rows $target] \
        crossing [bitra::pick_rule::crossing_code $rows $target] \
        extracted [list [bitra::pick_rule::crossing_code $rows [expr {$target + $extraction + $srf}]] \
                       [bitra::pick_rule::crossing_code $rows [expr {$target - $extraction}]]] \
        steps [bitra::pick_rule::trim_steps $rows]
}

proc derive::corners_of {result} {
    dict remove $result target extraction_ghz srf_shift_ghz
}

# Code steps

# Every code's centre and peak gain in one detector state at one corner,
# {code centre peak}, with the centre moved by the extraction line as in
# evaluate
proc derive::code_peaks {model corner state} {
    set network [corner_model $model $corner $state]
    set scale [dict get $model corners $corner cap]
    set rows {}
    for {set code 0} {$code < $bitra::filter_network::code_count} {incr code} {
        set centre [bitra::filter_network::centre $network $code $scale]
        lappend rows [list $code [expr {$centre + [extraction_shift $model $code]}] \
                          [bitra::filter_network::gain_db $network $code $scale $centre]]
    }
    return $rows
}

# The peak's change per GHz of centre step over the neighbouring pairs from
# code 1 to 14, as the search bench measures it
proc derive::code_steps {rows} {
    bitra::measure::code_steps [lmap row $rows {lindex $row 1}] [lmap row $rows {lindex $row 2}] \
        1 [expr {$bitra::filter_network::code_count - 2}]
}

# Balance of the bank's bits: the sum of squares of the code steps at typ,
# detector off, which a bit that loses more or less of its coupling than its
# neighbours raises at every carry into or out of it
proc derive::imbalance {model} {
    set steps [code_steps [code_peaks $model typ off]]
    tcl::mathop::+ {*}[lmap row [dict get $steps rows] {expr {[lindex $row 4]**2}}]
}

# Least switch scale of each bit that keeps its branch Q at the rule
proc derive::least_scales {model} {
    set scales {}
    foreach bit {0 1 2 3} {
        dict set model switch_scales {1.0 1.0 1.0 1.0}
        lappend scales [expr {[dict get $model branch_q_min]/[branch_q $model $bit]}]
    }
    return $scales
}

# Switch scales that balance the bits on the network, by coordinate descent
# from the least scales that the branch Q rule allows. A scale only grows
# where that lowers the imbalance, because a wider switch adds junction
# capacitance and costs gain at every code.
proc derive::balance_switches {model {steps {0.08 0.04 0.02 0.01}}} {
    set least [least_scales $model]
    set scales [lmap scale $least {expr {ceil($scale*100.0 - 1e-6)/100.0}}]
    dict set model switch_scales $scales
    set best [imbalance $model]
    foreach step $steps {
        set moved 1
        while {$moved} {
            set moved 0
            foreach bit {0 1 2 3} {
                foreach sign {1 -1} {
                    set trial [lreplace $scales $bit $bit [expr {[lindex $scales $bit] + $sign*$step}]]
                    if {[lindex $trial $bit] < [lindex $least $bit] - 1e-9 || [lindex $trial $bit] > 3.0} {
                        continue
                    }
                    dict set model switch_scales $trial
                    set value [imbalance $model]
                    if {$value < $best - 1e-6} {
                        set best $value
                        set scales $trial
                        set moved 1
                        break
                    }
                }
            }
        }
    }
    list $scales $best
}

# Worst distance, in codes, between the 40 GHz gain peak and the centred code
proc derive::pick_offset {result} {
    set worst 0.0
    dict for {corner entry} [corners_of $result] {
        set rows [dict get $entry rows]
        set crossing [dict get $entry crossing]
        if {$crossing eq "" || ![dict get $entry reach]} {
            return 99.0
        }
        set worst [expr {max($worst, abs([bitra::pick_rule::peak_code $rows] - $crossing))}]
    }
    return $worst
}

# Spare codes: the lowest pick that the allowance admits at any corner
# against the highest, {low high imbalance} in fractional codes
proc derive::balance {result} {
    set low ""
    set high ""
    dict for {corner entry} [corners_of $result] {
        lassign [dict get $entry extracted] lower upper
        if {$lower eq "" || $upper eq ""} {
            return ""
        }
        if {$low eq "" || $lower < $low} {
            set low $lower
        }
        if {$high eq "" || $upper > $high} {
            set high $upper
        }
    }
    list $low $high [expr {$low - ($bitra::filter_network::code_count - 1 - $high)}]
}

# Spread of the mid code's centre over the corners, and the span the codes need
proc derive::span_needed {result} {
    variable span_margin
    set mids {}
    dict for {corner entry} [corners_of $result] {
        lappend mids [lindex [dict get $entry rows] 8 1]
    }
    set spread [expr {[tcl::mathfunc::max {*}$mids] - [tcl::mathfunc::min {*}$mids]}]
    set allowance [expr {[dict get $result extraction_ghz] + 0.5*[Shift $result]}]
    list $spread [expr {$span_margin*($spread + $allowance)}]
}

# Self-resonance shift of a result, zero where none is given
proc derive::Shift {result} {
    expr {[dict exists $result srf_shift_ghz] ? [dict get $result srf_shift_ghz] : 0.0}
}

# One search point: Cu for code 8, then the tester rule and the offset at
# every corner. A point that fails the rule scores 10 codes worse.
proc derive::candidate {model cpf} {
    set cu [fit_cu $model $cpf]
    if {$cu eq ""} {
        return [dict create cpf $cpf cu "" offset 99.0 passes 0 score 1e9]
    }
    set model [with_bank $model $cpf $cu]
    set result [evaluate $model]
    set offset [pick_offset $result]
    set passes [expr {![llength [rule_problems $result]]}]
    dict create cpf $cpf cu $cu offset $offset passes $passes \
        score [expr {$passes ? $offset : $offset + 10.0}]
}

# Search Cpf on a grid, Cu solved at each point, then refine the best
# point by golden section on log Cpf
proc derive::search {model guess} {
    variable cpf_grid
    variable refine_steps
    set grid $cpf_grid
    if {[dict get $guess cpf] ne ""} {
        lappend grid [dict get $guess cpf]
    }
    set grid [lsort -real -unique $grid]

    set tried {}
    foreach cpf $grid {
        lappend tried [candidate $model $cpf]
    }
    set best 0
    for {set i 1} {$i < [llength $tried]} {incr i} {
        if {[dict get [lindex $tried $i] score] < [dict get [lindex $tried $best] score]} {
            set best $i
        }
    }
    if {[dict get [lindex $tried $best] cu] eq ""} {
        return -code error "no Cpf on the search grid has a Cu that puts code 8 on [dict get $model target_ghz] GHz"
    }

    set a [expr {log([lindex $grid [expr {max($best - 1, 0)}]])}]
    set b [expr {log([lindex $grid [expr {min($best + 1, [llength $grid] - 1)}]])}]
    set ratio [expr {(sqrt(5.0) - 1.0)/2.0}]
    set x1 [expr {$b - $ratio*($b - $a)}]
    set x2 [expr {$a + $ratio*($b - $a)}]
    set p1 [candidate $model [expr {exp($x1)}]]
    set p2 [candidate $model [expr {exp($x2)}]]
    lappend tried $p1 $p2
    for {set i 0} {$i < $refine_steps} {incr i} {
        if {[dict get $p1 score] <= [dict get $p2 score]} {
            set b $x2
            set x2 $x1
            set p2 $p1
            set x1 [expr {$b - $ratio*($b - $a)}]
            set p1 [candidate $model [expr {exp($x1)}]]
            lappend tried $p1
        } else {
            set a $x1
            set x1 $x2
            set p1 $p2
            set x2 [expr {$a + $ratio*($b - $a)}]
            set p2 [candidate $model [expr {exp($x2)}]]
            lappend tried $p2
        }
    }

    set ranked [lsort -real -command {apply {{a b} {
        expr {[dict get $a score] < [dict get $b score] ? -1 : [dict get $a score] > [dict get $b score] ? 1 : 0}
    }}} $tried]
    set table [lmap point $tried {list [dict get $point cpf] [dict get $point cu] [dict get $point offset] [dict get $point passes]}]
    list $ranked [lsort -real -index 0 $table]
}

# Round every value to what is drawn and written. Cu goes to whichever grid
# side leaves code 8 nearer the target.
proc derive::round_design {model best} {
    variable cmim_grid_um
    set target [dict get $model mid_ghz]
    set values [dict create]
    foreach name {c1 c2} {
        dict set values ${name}_w [cmim_round [cmim_exact_side [dict get $model $name]]]
    }
    dict set values cpf_w [cmim_round [cmim_exact_side [dict get $best cpf]]]

    set exact [cmim_exact_side [dict get $best cu]]
    set sides [lsort -unique [list [format %.2f [expr {floor($exact/$cmim_grid_um)*$cmim_grid_um}]] \
                                   [format %.2f [expr {ceil($exact/$cmim_grid_um)*$cmim_grid_um}]]]]
    set chosen ""
    foreach side $sides {
        if {[catch {cmim_round $side} side]} {
            continue
        }
        set trial [with_bank $model [cmim_value [dict get $values cpf_w]] [cmim_value $side]]
        dict set trial w0_um [grid_width [dict get $trial w0_um]]
        set error [expr {abs([bitra::filter_network::centre $trial 8 1.0] - $target)}]
        if {$chosen eq "" || $error < $chosen_error} {
            set chosen $side
            set chosen_error $error
        }
    }
    if {$chosen eq ""} {
        return -code error "Cu rounds below the kit minimum cap_cmim"
    }
    dict set values cu_w $chosen
    foreach bit {1 2 3} {
        dict set values cu${bit}_w [cmim_round [cmim_exact_side [expr {[cmim_value $chosen]*[lindex [dict get $model unit_scales] $bit]}]]]
    }

    foreach name {c1 c2 cpf cu cu1 cu2 cu3} {
        dict set values $name [format %.6e [cmim_value [dict get $values ${name}_w]]]
    }
    dict set values l1 [format %.4e [dict get $model l1]]
    dict set values l2 [format %.4e [dict get $model l2]]
    dict set values rh [format %.6g [dict get $model rh]]

    # solve again with exactly the written values
    dict set model c1 [dict get $values c1]
    dict set model c2 [dict get $values c2]
    dict set model rh [dict get $values rh]
    if {![dict exists $model parts]} {
        set model [with_inductors $model [dict get $values l1] [dict get $values l2]]
    }
    set model [with_bank $model [dict get $values cpf] [dict get $values cu]]
    dict set model unit_scales [list 1.0 {*}[lmap bit {1 2 3} {expr {[dict get $values cu$bit]/[dict get $values cu]}}]]

    # finger width of each bit, rounded up so that no branch falls below the Q rule
    set widths [lmap scale [dict get $model switch_scales] {grid_width [expr {[dict get $model w0_um]*$scale}]}]
    dict set model w0_um [lindex $widths 0]
    dict set model switch_scales [lmap width $widths {expr {$width/[lindex $widths 0]}}]
    foreach bit {0 1 2 3} width $widths {
        dict set values w$bit ${width}e-6
    }
    foreach name {bus strap} {
        if {[dict exists $model ${name}_width_um]} {
            dict set values ${name}_w [format %.2f [dict get $model ${name}_width_um]]e-6
        }
    }
    list $model $values
}

# Rejection messages of the tester rule, range, steps and balance, one per miss
proc derive::rule_problems {result} {
    variable step_limit_ghz
    variable balance_codes
    set target [dict get $result target]
    lassign $bitra::pick_rule::pick_codes first last
    set problems {}
    lassign [span_needed $result] spread needed
    dict for {corner entry} [corners_of $result] {
        lassign [dict get $entry pick] picked nearest centre issues
        foreach issue $issues {
            lappend problems [format "%s: %s (picked code %d, nearest code %d, picked centre %.2f GHz)" \
                                  $corner $issue $picked $nearest $centre]
        }
        if {![dict get $entry reach]} {
            lappend problems "$corner: codes $first to $last do not reach $target GHz"
        }
        foreach extracted [dict get $entry extracted] {
            if {$extracted eq ""} {
                lappend problems "$corner: no code reaches $target GHz within the extraction allowance"
            } elseif {round($extracted) < $first || round($extracted) > $last} {
                lappend problems [format "%s: the extracted pick, near code %.1f, lies outside codes %d to %d" \
                                      $corner $extracted $first $last]
            }
        }
        lassign [dict get $entry steps] mean largest monotonic
        if {$largest > $step_limit_ghz} {
            lappend problems [format "%s: a trim step of %.2f GHz exceeds %g GHz" $corner $largest $step_limit_ghz]
        }
        if {!$monotonic} {
            lappend problems "$corner: the centres are not monotonic in the code"
        }
        set rows [dict get $entry rows]
        set span [expr {abs([lindex $rows 0 1] - [lindex $rows end 1])}]
        if {$span < $needed} {
            lappend problems [format "%s: the codes span %.2f GHz, short of the %.2f GHz that a %.2f GHz mid-code spread and the allowance need" \
                                  $corner $span $needed $spread]
        }
    }
    set balance [balance $result]
    if {$balance ne "" && abs([lindex $balance 2]) > $balance_codes} {
        lappend problems [format "the spare codes are unbalanced by %.2f codes (lowest pick %.2f, highest pick %.2f)" \
                              {*}[list [lindex $balance 2] [lindex $balance 0] [lindex $balance 1]]]
    }
    return $problems
}

proc derive::size {design} {
    set model [base_model $design]
    set guess [first_guess $model]
    lassign [search $model $guess] ranked tried

    # Rounding to the drawn geometry can tip a point at the edge of the passing
    # range, so the ranked points are tried in turn until one passes as written.
    set final ""
    foreach best $ranked {
        if {[dict get $best cu] eq "" || [catch {round_design $model $best} rounded]} {
            continue
        }
        lassign $rounded final values
        set result [evaluate $final]
        if {![llength [rule_problems $result]]} {
            break
        }
    }
    if {$final eq ""} {
        return -code error "no point of the search can be drawn with cap_cmim of at least $derive::cmim_min_um um"
    }
    dict create design $design base $model guess $guess best $best tried $tried \
        model $final values $values result $result problems [rule_problems $result]
}

# Output

proc derive::relative {path} {
    variable root
    set path [file normalize $path]
    set prefix [file split $root]
    set parts [file split $path]
    if {[lrange $parts 0 [llength $prefix]-1] eq $prefix} {
        return [file join {*}[lrange $parts [llength $prefix] end]]
    }
    return $path
}

proc derive::first_line {file} {
    set channel [open $file]
    gets $channel line
    close $channel
    string trim [string trimleft $line "#*"]
}

proc derive::spice_text {sizing} {
    set design [dict get $sizing design]
    set values [dict get $sizing values]
    set lines [list \
        "* Generated by scripts/derive.tcl from [relative [dict get $design file]]; do not edit" \
        "* Port table [relative [dict get $design ports]]: [first_line [dict get $design ports]]" \
        "* Switch table [relative [dict get $design switch]]: [first_line [dict get $design switch]]" \
        "* Route table [relative [dict get $design routes]]: [first_line [dict get $design routes]]" \
        "* Bank branch i holds 2^i units of bitra_cu (bitra_cu1 to bitra_cu3 for bits 1 to 3) on each side of a switch of 2^i fingers of bitra_w0 (bitra_w1 to bitra_w3)" \
        "* cap_cmim sides in metres, squares (w = l)"]
    foreach name {c1 c2 cpf cu cu1 cu2 cu3} {
        lappend lines ".param bitra_$name=[dict get $values $name]"
        lappend lines ".param bitra_${name}_w=[dict get $values ${name}_w]e-6"
    }
    # Drawn L1 and L2 are placed as their own models
    set names [expr {[dict exists $sizing model parts] ? {w0 w1 w2 w3} : {w0 w1 w2 w3 l1 l2}}]
    foreach name {bus_w strap_w} {
        if {[dict exists $values $name]} {
            lappend names $name
        }
    }
    foreach name $names {
        lappend lines ".param bitra_$name=[dict get $values $name]"
    }
    join $lines \n
}

proc derive::report_text {sizing} {
    set design [dict get $sizing design]
    set model [dict get $sizing model]
    set base [dict get $sizing base]
    set guess [dict get $sizing guess]
    set values [dict get $sizing values]
    set result [dict get $sizing result]
    set target [dict get $model target_ghz]
    set fF 1e15

    lappend out "BITRA interstage filter from [relative [dict get $design file]]"
    lappend out "Port table: [first_line [dict get $design ports]]"
    lappend out "Switch table: [first_line [dict get $design switch]]"
    lappend out "Route table: [first_line [dict get $design routes]]"
    lappend out ""
    if {[dict exists $base parts]} {
        lappend out "Drawn L1 and L2 from [relative [dict get $design inductor_models]]: [first_line [dict get $design inductor_models]]"
        foreach name {l1 l2} first {p1 m1} second {p2 m2} {
            set part [dict get $base parts $name]
            lappend out [format "  %s %.2f pH, %.3f ohm, %.2f fF at %s, %.2f fF at %s, %.2f fF across" $name \
                             [expr {[dict get $part l]*1e12}] [dict get $part r] [expr {[dict get $part cp]*$fF}] $first \
                             [expr {[dict get $part cn]*$fF}] $second [expr {[dict get $part cx]*$fF}]]
        }
        lappend out [format "Zero at %g GHz on the exact resonator with those pins and the wiring at m1 and m2: C2 = %.2f fF (eq. 6 alone gives %.2f fF)" \
                         [dict get $base zero_ghz] [expr {[dict get $base c2]*$fF}] \
                         [expr {[bitra::filter_forms::capacitance_for_zero [expr {[dict get $base zero_ghz]*1e9}] \
                                    [expr {[dict get $base l1] + [dict get $base l2]}]]*$fF}]]
    } else {
        lappend out [format "Zero at %g GHz (eq. 6): L1 + L2 = %.1f pH with C2 = %.2f fF, L1/L2 = %g" \
                         [dict get $base zero_ghz] [expr {([dict get $base l1] + [dict get $base l2])*1e12}] \
                         [expr {[dict get $base c2]*$fF}] [dict get $design l_ratio]]
    }
    lappend out [format "First guess: C1 + Cpa = %.2f fF from eq. (19), so Cpa = %.2f fF (lower root check %.2f GHz)" \
                     [expr {([dict get $base c1] + [dict get $guess cpa])*$fF}] [expr {[dict get $guess cpa]*$fF}] \
                     [expr {[dict get $guess passband_hz]/1e9}]]
    if {[dict get $guess cp] eq ""} {
        lappend out [format "  eq. (13) with Y0 = %.2f mS peaks at Cpa = %.2f fF (Cp = %.2f fF), so it cannot give that Cpa" \
                         [expr {[dict get $guess y0]*1e3}] [expr {[dict get $guess cp_peak]*$fF/2.0}] \
                         [expr {[dict get $guess cp_peak]*$fF}]]
    } else {
        lappend out [format "  eq. (13) with Y0 = %.2f mS gives Cp = %.2f fF, so Cpf starts at %.2f fF" \
                         [expr {[dict get $guess y0]*1e3}] [expr {[dict get $guess cp]*$fF}] \
                         [expr {[dict get $guess cpf]*$fF}]]
    }
    lappend out ""
    lappend out "Search on the exact network (Cu solved for code 8 at [dict get $sizing base mid_ghz] GHz, cap typ)"
    lappend out "  offset: codes between the largest 40 GHz gain and the code centred on $target GHz, worst corner"
    lappend out [format "  %10s %10s %14s  %s" "Cpf fF" "Cu fF" "offset codes" "rule"]
    foreach point [dict get $sizing tried] {
        lassign $point cpf cu offset passes
        set rule [expr {$passes ? "met" : "missed"}]
        if {$cu eq ""} {
            lappend out [format "  %10.2f %10s %14s  %s" [expr {$cpf*$fF}] none - $rule]
        } elseif {$offset >= 99.0} {
            lappend out [format "  %10.2f %10.3f %14s  %s" [expr {$cpf*$fF}] [expr {$cu*$fF}] "no reach" $rule]
        } else {
            lappend out [format "  %10.2f %10.3f %14.2f  %s" [expr {$cpf*$fF}] [expr {$cu*$fF}] $offset $rule]
        }
    }
    lappend out ""
    lappend out "Sized values"
    foreach name {c1 c2 cpf cu cu1 cu2 cu3} {
        lappend out [format "  bitra_%-4s %8.3f fF   cap_cmim %s um x %s um" $name \
                         [expr {[dict get $values $name]*$fF}] [dict get $values ${name}_w] [dict get $values ${name}_w]]
    }
    foreach bit {0 1 2 3} {
        lappend out [format "  bitra_w%d   %8.2f um   %d finger%s, branch Q %.2f at %g GHz, gate 1.08 V" $bit \
                         [expr {[dict get $values w$bit]*1e6}] [expr {1 << $bit}] [expr {$bit ? "s" : ""}] \
                         [branch_q $model $bit] $target]
    }
    lappend out [format "  bitra_l1   %8.2f pH" [expr {[dict get $values l1]*1e12}]]
    lappend out [format "  bitra_l2   %8.2f pH" [expr {[dict get $values l2]*1e12}]]
    lappend out [format "  rh         %8.0f ohm  switch node bias (design input)" [dict get $values rh]]
    if {[dict exists $model parts]} {
        lappend out [format "  zero       %8.2f GHz on the exact resonator" \
                         [expr {[bitra::filter_network::resonator_zero $model 20e9 200e9]/1e9}]]
    } else {
        lappend out [format "  zero       %8.2f GHz" [expr {[bitra::filter_forms::zero_hz [dict get $model c2] [dict get $model l1] [dict get $model l2]]/1e9}]]
    }
    lappend out ""
    lappend out {*}[routes_text $model]
    lappend out ""
    lappend out {*}[balance_text $model]

    dict for {corner entry} [corners_of $result] {
        lassign [dict get $entry pick] picked nearest centre
        set rows [dict get $entry rows]
        lappend out ""
        lappend out [format "Corner %s (cap_cmim x %g, rhigh x %g), predicted for the extracted core: centre with the detector off, gain with it on" \
                         $corner [dict get $model corners $corner cap] [dict get $model corners $corner res]]
        lappend out [format "  %4s %11s %14s" code "centre GHz" "gain 40G dB"]
        foreach row $rows {
            lassign $row code f gain
            set mark ""
            if {$code == $picked} {
                lappend mark picked
            }
            if {$code == $nearest} {
                lappend mark nearest
            }
            lappend out [string trimright [format "  %4d %11.2f %14.2f  %s" $code $f $gain [join $mark ", "]]]
        }
        set neighbours {}
        foreach code [list [expr {$picked - 1}] [expr {$picked + 1}]] {
            if {$code >= 0 && $code < [llength $rows]} {
                lappend neighbours [lindex $rows $code 2]
            }
        }
        set lead [expr {[lindex $rows $picked 2] - [tcl::mathfunc::max {*}$neighbours]}]
        lappend out [format "  picked code %d leads its best neighbour by %.3f dB at %g GHz" $picked $lead $target]
        lassign [dict get $entry steps] mean largest monotonic
        set msb [expr {abs([lindex $rows 8 1] - [lindex $rows 7 1])}]
        lappend out [format "  trim step %.2f GHz mean, %.2f GHz largest, MSB step %.2f GHz, %s; span %.2f GHz" \
                         $mean $largest $msb [expr {$monotonic ? "monotonic" : "not monotonic"}] \
                         [expr {abs([lindex $rows 0 1] - [lindex $rows end 1])}]]
        lappend out [format "  pick error %.3f GHz: code %d centred at %.3f GHz" [expr {abs($centre - $target)}] $picked $centre]
        set ends [lmap extracted [dict get $entry extracted] {expr {$extracted eq "" ? "none" : [format %.2f $extracted]}}]
        lappend out [format "  40 GHz at code %s, from code %s to %s within the %g GHz extraction allowance and a %g GHz self-resonance shift" \
                         [expr {[dict get $entry crossing] eq "" ? "none" : [format %.2f [dict get $entry crossing]]}] \
                         {*}$ends [dict get $result extraction_ghz] [Shift $result]]
    }
    lassign [span_needed $result] spread needed
    lappend out ""
    lappend out [format "Mid-code spread %.2f GHz over the corners, so the codes must span %.2f GHz" $spread $needed]
    set balance [balance $result]
    if {$balance ne ""} {
        lappend out [format "Spare codes: lowest pick at code %.2f, highest pick at code %.2f, imbalance %+.2f codes" \
                         {*}$balance]
    }
    lappend out ""
    if {[llength [dict get $sizing problems]]} {
        lappend out "Rejected:"
        foreach problem [dict get $sizing problems] {
            lappend out "  $problem"
        }
    } else {
        lappend out "Accepted: at every corner the code picked by gain at $target GHz is the code centred nearest it, within codes [join $bitra::pick_rule::pick_codes " to "] and within $bitra::pick_rule::centre_limit_ghz GHz, also within the extraction allowance; steps, span and spare codes met"
    }
    join $out \n
}

# Each bit's whole loss, and every code's predicted centre and peak with the
# code steps at every corner in both detector states
proc derive::balance_text {model} {
    lappend out "Bank bits at typ, alone in their branch: switch on-resistance, ladder path on both buses, branch Q with both"
    lappend out [format "  %3s %7s %10s %10s %10s %7s" bit scale "switch ohm" "port ohm" "node ohm" Q]
    foreach row [bit_losses [corner_model $model typ off]] scale [dict get $model switch_scales] {
        lassign $row bit switch port node q
        lappend out [format "  %3d %7.3f %10.3f %10.3f %10.3f %7.2f" $bit $scale $switch $port $node $q]
    }
    if {[dict exists $model bus_width_um]} {
        set drawn {}
        foreach entry [dict get $model routes network] {
            if {[string match bit* [dict get $entry to]] || [dict get $entry to] eq "jbus"} {
                lappend drawn [format "%s %s %.2f um" [dict get $entry net] [dict get $entry layer] [dict get $entry width]]
            }
        }
        set drawn [lsort -unique $drawn]
        lappend out [format "  bank buses and straps drawn as %s against buses of %.2f um in the design file" \
                         [join $drawn ", "] [dict get $model bus_width_um]]
    }
    lappend out [format "  imbalance at typ, detector off: %.4f (dB/GHz)^2 summed over the code steps" [imbalance $model]]

    dict for {corner tables} [dict get $model corners] {
        set tables {}
        foreach state {off on} {
            set rows [code_peaks $model $corner $state]
            dict set tables $state rows $rows
            dict set tables $state steps [code_steps $rows]
        }
        lappend out ""
        lappend out "Code steps at $corner, predicted for the extracted core: centre and peak with the detector off and on"
        lappend out [format "  %4s %10s %9s %10s %9s %13s %13s" code "off GHz" "peak dB" "on GHz" "peak dB" "off dB/GHz" "on dB/GHz"]
        for {set code 0} {$code < $bitra::filter_network::code_count} {incr code} {
            set line [format "  %4d" $code]
            foreach state {off on} {
                lassign [lindex [dict get $tables $state rows] $code] - centre peak
                append line [format " %10.3f %9.3f" $centre $peak]
            }
            foreach state {off on} {
                set ratio ""
                foreach row [dict get $tables $state steps rows] {
                    if {[lindex $row 1] == $code} {
                        set ratio [format %.3f [lindex $row 4]]
                    }
                }
                append line [format " %13s" $ratio]
            }
            lappend out [string trimright $line]
        }
        set worst ""
        foreach state {off on} {
            set steps [dict get $tables $state steps]
            if {$worst eq "" || [dict get $steps worst] > [lindex $worst 0]} {
                set worst [list [dict get $steps worst] $state {*}[dict get $steps pair]]
            }
        }
        lappend out [format "  worst code step %.3f dB/GHz, codes %d to %d with the detector %s" \
                         [lindex $worst 0] [lindex $worst 2] [lindex $worst 3] [lindex $worst 1]]
    }
    return $out
}

# Route segments, the route L on the filter's path and the shift of code 8
proc derive::routes_text {model} {
    variable path_budget
    set plan [dict get $model routes]
    set pH 1e12
    lappend out "Routes from [relative [dict get $plan file]], as series L and R"
    lappend out [format "  %-4s %-8s %-8s %-7s %9s %8s %7s %7s" net from to layer "length um" "width um" "L pH" "R ohm"]
    set row {apply {{entry} {
        format "  %-4s %-8s %-8s %-7s %9.1f %8.2f %7.2f %7.3f" [dict get $entry net] [dict get $entry from] \
            [dict get $entry to] [dict get $entry layer] [dict get $entry length] [dict get $entry width] \
            [expr {[dict get $entry l]*1e12}] [dict get $entry r]
    }}}
    foreach entry [dict get $plan network] {
        lappend out [{*}$row $entry]
    }
    if {![llength [dict get $plan network]]} {
        lappend out "  none on the filter's nets"
    }
    if {[llength [dict get $plan outside]]} {
        lappend out "  Not in the network (inside the stages, at the output, or to R1 and R2), so left to the extraction allowance:"
        foreach entry [dict get $plan outside] {
            lappend out [{*}$row $entry]
        }
    }

    set parts [list \
        "Q2's collector to bank 1's Cpf" [bitra::filter_network::route_path $plan "bank1 cpf port"] \
        "bank 1's Cpf to the p1 root" [bitra::filter_network::route_path $plan "bank1 cpf node"] \
        "the p2 root to bank 2's Cpf" [bitra::filter_network::route_path $plan "bank2 cpf node"] \
        "bank 2's Cpf to Q3's base" [bitra::filter_network::route_path $plan "bank2 cpf port"]]
    set sum [tcl::mathop::+ {*}[dict values $parts]]
    lappend out [format "Route L on the filter's path at code 0, %.1f pH in sum against a budget of %.0f pH" \
                     [expr {$sum*$pH}] [expr {$path_budget*$pH}]]
    foreach {part l} $parts {
        lappend out [format "  %-32s %6.1f pH" $part [expr {$l*$pH}]]
    }

    set typ [corner_model $model typ off]
    set scale [dict get $model corners typ cap]
    set with [bitra::filter_network::centre $typ 8 $scale]
    dict set typ routes [bitra::filter_network::route_plan {}]
    set without [bitra::filter_network::centre $typ 8 $scale]
    lappend out [format "Code 8 at typ is centred at %.2f GHz with the routes and at %.2f GHz without them, so the routes move it by %+.2f GHz" \
                     $with $without [expr {$with - $without}]]
    return $out
}

proc derive::write_file {file text} {
    file mkdir [file dirname [file normalize $file]]
    set channel [open $file w]
    puts $channel $text
    close $channel
}

proc derive::main {arguments} {
    variable root
    set options [dict create \
        --design [file join $root tests cases derive design.tcl] \
        --out [file join $root circuits filter_values.spice] \
        --report "" --balance 0]
    if {[llength $arguments] % 2} {
        return -code error "usage: tclsh scripts/derive.tcl ?--design FILE? ?--out FILE? ?--report FILE? ?--balance 1?"
    }
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            return -code error "unknown option $option"
        }
        dict set options $option $value
    }

    set sizing [size [load_design [dict get $options --design]]]
    if {[dict get $options --balance]} {
        lassign [balance_switches [dict get $sizing model]] scales value
        puts [format "Balanced switch scales on the sized filter: %s (imbalance %.4f against %.4f)" \
                  [lmap scale $scales {format %.2f $scale}] $value [imbalance [dict get $sizing model]]]
        return
    }
    set report [report_text $sizing]
    puts $report
    if {[dict get $options --report] ne ""} {
        write_file [dict get $options --report] $report
    }
    if {[llength [dict get $sizing problems]]} {
        return -code error "design rejected:\n[join [dict get $sizing problems] \n]"
    }
    write_file [dict get $options --out] [spice_text $sizing]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {derive::main $::argv} message]} {
        puts stderr "derive: $message"
        exit 1
    }
}
