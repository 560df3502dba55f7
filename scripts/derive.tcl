#!/usr/bin/env tclsh
# Sizes the BITRA interstage filter and writes circuits/filter_values.spice

package require Tcl 8.6

namespace eval derive {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pi [expr {acos(-1.0)}]

    variable required {
        zero_ghz target_ghz mid_ghz c2 l_ratio c1 w0 branch_q_min rh wire_loads routes
        inductor_q inductor_q_ghz corners unit_scales extraction_ghz min_lead_db
    }
    # The pi model of each bank bit's switch, per um, in each gate state:
    # off_gt_0 ... on_cy_3 (through, drain and source admittances); on108 is
    # the gate at 1.08 V for the branch Q rule, on the gate at the corner's vdig
    variable switch_keys {}
    foreach state {off on108 on} {
        foreach quantity {gt ct gx cx gy cy} {
            foreach bit {0 1 2 3} {
                lappend switch_keys ${state}_${quantity}_$bit
            }
        }
    }
    unset state quantity bit
    variable code_count 16
    variable pick_codes {2 13}
    variable centre_limit_ghz 0.45
    variable step_limit_ghz 0.5
    variable span_margin 1.25
    variable balance_codes 1.0
    variable corner_keys {cap res ports_off ports_on switch}
    variable band_ghz {30.0 50.0}
    variable grid_ghz 0.25

    # nets whose routes are in the network (the banks' buses are on c2, p1, b and p2)
    variable filter_nets {c2 p1 p2 b m1 m2}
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
package require bitra::network
package require bitra::routes

# Input files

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
        foreach name {extraction_offset_ghz extraction_slope_ghz srf_shift_ghz} {
            if {[interp eval $sandbox [list info exists $name]]} {
                dict set design $name [interp eval $sandbox [list set $name]]
            }
        }
    } on error {message} {
        return -code error $message
    } finally {
        interp delete $sandbox
    }

    foreach name {zero_ghz target_ghz mid_ghz c2 l_ratio c1 branch_q_min rh inductor_q inductor_q_ghz} {
        positive $name [dict get $design $name]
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
    dict set design ports [dict get $corners typ ports_off]
    dict set design switch [dict get $corners typ switch]
    dict set design file [file normalize $file]
    return $design
}

proc derive::read_lines {file what} {
    if {![file readable $file]} {
        return -code error "$what table $file is not readable"
    }
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        lappend rows [list $number $line]
    }
    if {![llength $rows]} {
        return -code error "$what table $file holds no data"
    }
    return $rows
}

# Columns: freq_ghz ya_re ya_im yb_re yb_im gm1_re gm1_im g2_re g2_im
proc derive::read_ports {file} {
    set freqs {}
    set values {}
    foreach row [read_lines $file port] {
        lassign $row number line
        if {[catch {llength $line} count] || $count != 9} {
            return -code error "port table $file line $number: expected 9 columns"
        }
        foreach field $line {
            if {![string is double -strict $field]} {
                return -code error "port table $file line $number: \"$field\" is not a number"
            }
        }
        set f [expr {double([lindex $line 0])}]
        if {[llength $freqs] && $f <= [lindex $freqs end]} {
            return -code error "port table $file line $number: frequencies must ascend"
        }
        lappend freqs $f
        set entry {}
        foreach {re im} [lrange $line 1 end] {
            lappend entry [list [expr {double($re)}] [expr {double($im)}]]
        }
        lappend values $entry
    }
    if {[llength $freqs] < 2} {
        return -code error "port table $file needs at least two frequencies"
    }
    dict create file $file freqs $freqs values $values
}

proc derive::read_switch {file} {
    variable switch_keys
    set table [dict create]
    foreach row [read_lines $file switch] {
        lassign $row number line
        if {[catch {llength $line} count] || $count != 2} {
            return -code error "switch table $file line $number: expected a name and a value"
        }
        lassign $line key value
        if {$key ni $switch_keys} {
            return -code error "switch table $file line $number: unknown entry $key"
        }
        if {![string is double -strict $value]} {
            return -code error "switch table $file line $number: $key must be a number"
        }
        if {[regexp {_c[xy]_} $key] && $value < 0.0} {
            return -code error "switch table $file line $number: $key must not be negative"
        }
        dict set table $key [expr {double($value)}]
    }
    foreach key $switch_keys {
        if {![dict exists $table $key]} {
            return -code error "switch table $file: missing entry $key"
        }
    }
    foreach bit {0 1 2 3} {
        if {[dict get $table on108_gt_$bit] <= 0.0 || [dict get $table on_gt_$bit] <= 0.0} {
            return -code error "switch table $file: on-conductance of bit $bit must be above zero"
        }
    }
    return $table
}

# Port admittances and stage gains at f (GHz), linear in frequency. The
# centre search asks for the same grid points many times, so they are cached.
proc derive::port_values {ports f} {
    variable port_cache
    set key [list [dict get $ports file] $f]
    if {[info exists port_cache($key)]} {
        return $port_cache($key)
    }
    set port_cache($key) [interpolate $ports $f]
}

proc derive::interpolate {ports f} {
    set freqs [dict get $ports freqs]
    if {$f < [lindex $freqs 0] || $f > [lindex $freqs end]} {
        return -code error "port table [dict get $ports file] does not cover $f GHz"
    }
    set i [lsearch -sorted -real -bisect $freqs $f]
    if {$i >= [llength $freqs] - 1} {
        set i [expr {[llength $freqs] - 2}]
    }
    set f0 [lindex $freqs $i]
    set f1 [lindex $freqs $i+1]
    set u [expr {($f - $f0)/($f1 - $f0)}]
    set result {}
    foreach z0 [lindex [dict get $ports values] $i] z1 [lindex [dict get $ports values] $i+1] {
        lassign $z0 r0 i0
        lassign $z1 r1 i1
        lappend result [list [expr {$r0 + $u*($r1 - $r0)}] [expr {$i0 + $u*($i1 - $i0)}]]
    }
    return $result
}

# Closed forms of the reference, Section II.B and II.C

proc derive::zero_hz {c2 l1 l2} {
    variable pi
    expr {sqrt(2.0/($c2*($l1 + $l2)))/(2.0*$pi)}
}

proc derive::inductance_for_zero {zero_hz c2} {
    variable pi
    set w [expr {2.0*$pi*$zero_hz}]
    expr {2.0/($w*$w*$c2)}
}

# Odd-mode susceptance of eq. (19), with ct = C1 + Cpa
proc derive::odd_susceptance {f ct c2 l1 l2} {
    variable pi
    set w [expr {2.0*$pi*$f}]
    expr {$w*$ct - 2.0/($w*$l1) + $w*$c2/(1.0 - $w*$w*$l2*$c2/2.0)}
}

# Passband by the lower root of eq. (19): (t/4) x^2 - s x + 1 = 0 in x = w^2
proc derive::passband_hz {ct c2 l1 l2} {
    variable pi
    set s [expr {($ct*$l1 + ($l1 + $l2)*$c2)/2.0}]
    set t [expr {$l1*$l2*$c2*$ct}]
    set discriminant [expr {$s*$s - $t}]
    if {$t <= 0.0 || $discriminant < 0.0} {
        return -code error "eq. (19) has no real passband root"
    }
    set x [expr {2.0*($s - sqrt($discriminant))/$t}]
    expr {sqrt($x)/(2.0*$pi)}
}

# Eq. (13), and its weak-coupling inverse
proc derive::cpa_from_cp {cp f y0} {
    variable pi
    set q [expr {2.0*$pi*$f*$cp/$y0}]
    expr {$cp/(1.0 + $q*$q)}
}

proc derive::cp_from_cpa {cpa f y0} {
    variable pi
    set k [expr {pow(2.0*$pi*$f/$y0, 2)*$cpa}]
    set discriminant [expr {1.0 - 4.0*$k*$cpa}]
    if {$cpa <= 0.0 || $discriminant < 0.0} {
        return -code error "eq. (13) cannot give Cpa = [format %.2f [expr {$cpa*1e15}]] fF"
    }
    expr {(1.0 - sqrt($discriminant))/(2.0*$k)}
}

# Exact network

# Series resistance of an inductor for its Q at the rated frequency
proc derive::inductor_r {l q q_hz} {
    variable pi
    expr {2.0*$pi*$q_hz*$l/$q}
}

# Bank admittances at w: the fixed Cp with the coupling beside it, and each
# branch as a pi section {series port-shunt node-shunt}. A branch is a unit
# group, the switch and a second unit group in series, with the junction
# capacitance and an rh to vss on both switch nodes and the gate at AC ground.
# Its two inner nodes go by two star-to-delta steps, written out on scalars
# because chain_gain calls this at every frequency.
proc derive::bank {model code scale w} {
    foreach key {cpf cu w0_um rh switch unit_scales wires} {
        set $key [dict get $model $key]
    }
    set fixed [list 0.0 [expr {$w*($cpf*$scale + [dict get $wires ap])}]]
    set gh [expr {1.0/$rh}]
    set branches {}
    for {set i 0} {$i < 4} {incr i} {
        set width [expr {$w0_um*(1 << $i)}]
        set unit_c [expr {$cu*$scale*[lindex $unit_scales $i]*(1 << $i)}]
        set state [expr {$code & (1 << $i) ? "on" : "off"}]
        foreach quantity {gt ct gx cx gy cy} {
            set $quantity [expr {$width*[dict get $switch ${state}_${quantity}_$i]}]
        }

        # unit groups (susceptances), the switch and both junctions to vss
        set bc [expr {$w*($unit_c + [dict get $wires ax$i])}]
        set bn [expr {$w*($unit_c + [dict get $wires yp$i])}]
        set sr $gt
        set si [expr {$w*($ct + [dict get $wires xy$i])}]
        set xr [expr {$gx + $gh}]
        set xi [expr {$w*($cx + [dict get $wires x$i])}]
        set yr [expr {$gy + $gh}]
        set yi [expr {$w*($cy + [dict get $wires y$i])}]

        # node x: arms to the port (j bc), to vss (x) and to y (s)
        set dr [expr {$xr + $sr}]
        set di [expr {$bc + $xi + $si}]
        set dd [expr {$dr*$dr + $di*$di}]
        set kr [expr {$dr/$dd}]
        set ki [expr {-$di/$dd}]
        # j bc s / sum, j bc x / sum, x s / sum
        set ar [expr {-$bc*$si}]
        set ai [expr {$bc*$sr}]
        set ayr [expr {$ar*$kr - $ai*$ki}]
        set ayi [expr {$ar*$ki + $ai*$kr}]
        set ar [expr {-$bc*$xi}]
        set ai [expr {$bc*$xr}]
        set pxr [expr {$ar*$kr - $ai*$ki}]
        set pxi [expr {$ar*$ki + $ai*$kr}]
        set ar [expr {$xr*$sr - $xi*$si}]
        set ai [expr {$xr*$si + $xi*$sr}]
        set gyr [expr {$yr + $ar*$kr - $ai*$ki}]
        set gyi [expr {$yi + $ar*$ki + $ai*$kr}]

        # node y: arms to the port (through x), to vss and to the resonator (j bn)
        set dr [expr {$ayr + $gyr}]
        set di [expr {$ayi + $gyi + $bn}]
        set dd [expr {$dr*$dr + $di*$di}]
        set kr [expr {$dr/$dd}]
        set ki [expr {-$di/$dd}]
        set ar [expr {-$ayi*$bn}]
        set ai [expr {$ayr*$bn}]
        set across [list [expr {$ar*$kr - $ai*$ki}] [expr {$ar*$ki + $ai*$kr}]]
        set ar [expr {$ayr*$gyr - $ayi*$gyi}]
        set ai [expr {$ayr*$gyi + $ayi*$gyr}]
        set port [list [expr {$pxr + $ar*$kr - $ai*$ki}] [expr {$pxi + $ar*$ki + $ai*$kr}]]
        set ar [expr {-$bn*$gyi}]
        set ai [expr {$bn*$gyr}]
        set node [list [expr {$ar*$kr - $ai*$ki}] [expr {$ar*$ki + $ai*$kr}]]
        lappend branches [list $across $port $node]
    }
    list $fixed $branches
}

# Complex chain gain gm1 * Vb/Is * g2 at f (GHz). The admittances go to the
# route plan's solver in the order that route_plan links them.
proc derive::chain_gain {model code scale f} {
    variable pi
    set w [expr {2.0*$pi*$f*1e9}]
    lassign [port_values [dict get $model ports] $f] ya yb gm1 g2
    set wires [dict get $model wires]
    set routes [dict get $model routes]

    set values [concat \
        [bitra::network::add $ya [list 0.0 [expr {$w*[dict get $wires c2]}]]] \
        [bitra::network::add $yb [list 0.0 [expr {$w*[dict get $wires b]}]]]]
    foreach net {p1 p2 m1 m2} {
        lappend values 0.0 [expr {$w*[dict get $wires $net]}]
    }
    lappend values {*}[bitra::network::inductor [dict get $model l1] $w [dict get $model r_l1]] \
        {*}[bitra::network::inductor [dict get $model l2] $w [dict get $model r_l2]] \
        0.0 [expr {$w*[dict get $model c1]*$scale}] 0.0 [expr {$w*[dict get $model c2]*$scale}]

    lassign [bank $model $code $scale $w] fixed branches
    lappend values {*}$fixed
    foreach branch $branches {
        lassign $branch across port node
        lappend values {*}$across {*}$port {*}$node
    }
    foreach {l r} [dict get $routes impedances] {
        set x [expr {$w*$l}]
        set d [expr {$r*$r + $x*$x}]
        lappend values [expr {$r/$d}] [expr {-$x/$d}]
    }

    set vb [[dict get $routes solver] $values]
    bitra::network::mul [bitra::network::mul $gm1 $vb] $g2
}

# Route table

# Device groups on the filter's nets that a route line may move, by their
# nets in netlist order: {model count places}, with the place of each
# terminal ("" for a terminal on a bank's inner net or on vss)
proc derive::filter_groups {} {
    set groups [dict create]
    foreach {bank port node} {1 c2 p1 2 b p2} {
        set inner xfilter_xbank${bank}_
        dict set groups [list $port $node] [list cap_cmim 1 [list "bank$bank cpf port" "bank$bank cpf node"]]
        for {set bit 0} {$bit < 4} {incr bit} {
            dict set groups [list $port ${inner}x$bit] [list cap_cmim [expr {1 << $bit}] [list "bank$bank a$bit" ""]]
            dict set groups [list ${inner}y$bit $node] [list cap_cmim [expr {1 << $bit}] [list "" "bank$bank b$bit"]]
        }
    }
    foreach {side node arm} {1 p1 m1 2 p2 m2} {
        dict set groups [list $node vss] [list cap_cmim 1 [list "c1 $side" ""]]
        dict set groups [list $node $arm] [list cap_cmim 1 [list "c2 $side node" "c2 $side arm"]]
    }

    # Devices that the network does not hold on their own. R1 and R2 are in
    # the stages' port tables, which sit on the roots of c2 and b, and the
    # resonator's bias resistors (15 um of rhigh, about 40 kohm) are left out.
    dict set groups {c2 vtank1 vss} [list rppd 1 [list "stage r1" "" ""]]
    dict set groups {b vb2 vss} [list rppd 1 [list "stage r2" "" ""]]
    dict set groups {p1 vss vss} [list rhigh 1 [list "bias p1" "" ""]]
    dict set groups {m1 vss vss} [list rhigh 1 [list "bias m1" "" ""]]
    return $groups
}

# Network of the filter with the route lines of its nets: entries as
# bitra::routes::segments gives them, with l (H) and r (ohm). A line of zero
# length joins its two ends. Lines on other nets, and lines that lead only to
# devices outside the network (R1, R2), are kept aside.
proc derive::route_plan {entries {file ""}} {
    variable filter_nets
    set groups [filter_groups]
    set places [dict create]
    dict for {nets group} $groups {
        foreach place [lindex $group 2] net $nets {
            if {$place ne ""} {
                dict set places $place $net
            }
        }
    }

    # the tree of each net, and where the table puts every terminal
    set tree [dict create]
    set parent [dict create]
    set moved [dict create]
    set lines {}
    set outside {}
    foreach entry $entries {
        set net [dict get $entry net]
        set where [string trimleft "$file line [dict get $entry line]"]
        if {$net ni $filter_nets} {
            lappend outside $entry
            continue
        }
        set from [dict get $entry from]
        set to [dict get $entry to]
        if {$from eq $net} {
            set start $net
        } elseif {[dict exists $tree [list $net $from]]} {
            set start [dict get $tree [list $net $from]]
        } else {
            return -code error "route table $where: $from is not yet a node of $net"
        }
        if {$to eq $net || [dict exists $tree [list $net $to]]} {
            return -code error "route table $where: node $to of $net exists already"
        }
        set end $start
        if {[dict get $entry l] != 0.0 || [dict get $entry r] != 0.0} {
            set end route_${net}_$to
            dict set parent $end [list $start [dict get $entry l]]
        }
        dict set tree [list $net $to] $end
        lappend lines [list $start $end $entry]

        foreach group [dict get $entry matches] {
            lassign $group model params nets terminal count
            set key [string tolower $nets]
            if {![dict exists $groups $key] || ![string equal -nocase $model [lindex [dict get $groups $key] 0]]} {
                return -code error "route table $where: the filter holds no [device_name $model $nets]"
            }
            lassign [dict get $groups $key] - expected terminals
            if {![string is integer -strict $terminal] || $terminal < 0 || $terminal >= [llength $key]
                || [lindex $key $terminal] ne $net} {
                return -code error "route table $where: terminal $terminal of the [device_name $model $nets] is not on $net"
            }
            if {$count != $expected} {
                return -code error "route table $where: the filter holds $expected [device_name $model $nets], not $count"
            }
            set place [lindex $terminals $terminal]
            if {[dict exists $moved $place]} {
                return -code error "route table $where: terminal $terminal of the [device_name $model $nets] was moved on line [dict get $moved $place]"
            }
            dict set moved $place [dict get $entry line]
            dict set places $place $end
        }
    }

    # links {value node node}, ground as "", in the order chain_gain gives the values
    set links [list {0 c2 ""} {1 b ""} {2 p1 ""} {3 p2 ""} {4 m1 ""} {5 m2 ""} {6 p1 p2} {7 m1 m2}]
    foreach side {1 2} {
        lappend links [list 8 [dict get $places "c1 $side"] ""] \
            [list 9 [dict get $places "c2 $side node"] [dict get $places "c2 $side arm"]]
    }
    foreach bank {1 2} {
        lappend links [list 10 [dict get $places "bank$bank cpf port"] [dict get $places "bank$bank cpf node"]]
        for {set bit 0} {$bit < 4} {incr bit} {
            set a [dict get $places "bank$bank a$bit"]
            set b [dict get $places "bank$bank b$bit"]
            set value [expr {11 + 3*$bit}]
            lappend links [list $value $a $b] [list [expr {$value + 1}] $a ""] [list [expr {$value + 2}] $b ""]
        }
    }

    # a line is in the network when a device of the network lies beyond it
    set used [dict create]
    foreach link $links {
        foreach node [lrange $link 1 2] {
            while {$node ne "" && ![dict exists $used $node]} {
                dict set used $node 1
                set node [expr {[dict exists $parent $node] ? [lindex [dict get $parent $node] 0] : ""}]
            }
        }
    }
    set nodes [dict create]
    foreach net {c2 b p1 p2 m1 m2} {
        dict set nodes $net [dict size $nodes]
    }
    set network {}
    set impedances {}
    set value 23
    foreach line $lines {
        lassign $line start end entry
        if {![dict exists $used $end]} {
            lappend outside $entry
            continue
        }
        lappend network $entry
        if {$end ne $start} {
            dict set nodes $end [dict size $nodes]
            lappend links [list $value $start $end]
            lappend impedances [dict get $entry l] [dict get $entry r]
            incr value
        }
    }
    set numbered [lmap link $links {
        lassign $link value first second
        list $value [dict get $nodes $first] [expr {$second eq "" ? "" : [dict get $nodes $second]}]
    }]

    dict create file $file nodes $nodes parent $parent places $places network $network outside $outside \
        impedances $impedances solver [solver [dict size $nodes] $numbered]
}

proc derive::device_name {model nets} {
    if {[llength $nets] < 3} {
        return "$model on [join $nets { and }]"
    }
    return "$model on [join [lrange $nets 0 end-1] {, }] and [lindex $nets end]"
}

# Route table of the drawn core, with L and R for every line
proc derive::read_routes {file} {
    if {![file readable $file]} {
        return -code error "route table $file is not readable"
    }
    route_plan [bitra::routes::segments [bitra::routes::read_table $file]] $file
}

# Route L from the node that holds a device terminal back to its net's root
proc derive::route_path {plan place} {
    set node [dict get $plan places $place]
    set sum 0.0
    while {[dict exists $plan parent $node]} {
        lassign [dict get $plan parent $node] node l
        set sum [expr {$sum + $l}]
    }
    return $sum
}

# The nodal solve of one network, generated once as straight-line code on
# scalars, because chain_gain runs it some hundred thousand times. Every node
# but c2 (0) and b (1) is eliminated, the least connected first, and the proc
# returns Vb for a unit current into c2. The admittance matrix is symmetric,
# so only its upper triangle is kept.
proc derive::solver {count links} {
    variable solvers
    set key [list $count $links]
    if {[info exists solvers($key)]} {
        return $solvers($key)
    }

    set value_count 0
    foreach link $links {
        set value_count [expr {max($value_count, [lindex $link 0] + 1)}]
    }
    set names {}
    for {set v 0} {$v < $value_count} {incr v} {
        lappend names v${v}r v${v}i
    }
    set body [list "lassign \$values [join $names]"]

    # stamps, where an entry of one admittance is used in place
    set terms [dict create]
    set neighbours [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict set neighbours $i {}
    }
    foreach link $links {
        lassign $link v i j
        if {$j eq ""} {
            dict lappend terms [list $i $i] "+\$v$v"
        } elseif {$i != $j} {
            dict lappend terms [list $i $i] "+\$v$v"
            dict lappend terms [list $j $j] "+\$v$v"
            dict lappend terms [lsort -integer [list $i $j]] "-\$v$v"
            dict set neighbours $i $j 1
            dict set neighbours $j $i 1
        }
    }
    set entries [dict create]
    dict for {pair list} $terms {
        lassign $pair i j
        if {[llength $list] == 1} {
            set term [lindex $list 0]
            dict set entries $pair [list "(${term}r)" "(${term}i)"]
            continue
        }
        foreach part {r i} {
            set sum [join [lmap term $list {string cat $term $part}] ""]
            lappend body "set e${i}_$j$part \[expr {$sum}\]"
        }
        dict set entries $pair [list "\$e${i}_${j}r" "\$e${i}_${j}i"]
    }

    # elimination
    set remaining {}
    for {set i 2} {$i < $count} {incr i} {
        lappend remaining $i
    }
    while {[llength $remaining]} {
        set p [lindex $remaining 0]
        foreach i $remaining {
            if {[dict size [dict get $neighbours $i]] < [dict size [dict get $neighbours $p]]} {
                set p $i
            }
        }
        set remaining [lsearch -all -inline -not -exact $remaining $p]
        set around [lsort -integer [dict keys [dict get $neighbours $p]]]
        if {![dict exists $entries [list $p $p]]} {
            return -code error "the filter network has a node with nothing on it"
        }
        lassign [dict get $entries [list $p $p]] pr pi
        lappend body "set q \[expr {$pr*$pr + $pi*$pi}\]" "set ur \[expr {$pr/\$q}\]" "set ui \[expr {-$pi/\$q}\]"
        foreach j $around {
            lassign [dict get $entries [lsort -integer [list $j $p]]] er ei
            lappend body "set t${j}r \[expr {$er*\$ur - $ei*\$ui}\]" "set t${j}i \[expr {$er*\$ui + $ei*\$ur}\]"
        }
        foreach j $around {
            foreach k $around {
                if {$k < $j} {
                    continue
                }
                lassign [dict get $entries [lsort -integer [list $p $k]]] er ei
                set real "\$t${j}r*$er - \$t${j}i*$ei"
                set imag "\$t${j}r*$ei + \$t${j}i*$er"
                if {[dict exists $entries [list $j $k]]} {
                    lassign [dict get $entries [list $j $k]] old_r old_i
                    lappend body "set e${j}_${k}r \[expr {$old_r - ($real)}\]" "set e${j}_${k}i \[expr {$old_i - ($imag)}\]"
                } else {
                    lappend body "set e${j}_${k}r \[expr {-($real)}\]" "set e${j}_${k}i \[expr {-($imag)}\]"
                    dict set neighbours $j $k 1
                    dict set neighbours $k $j 1
                }
                dict set entries [list $j $k] [list "\$e${j}_${k}r" "\$e${j}_${k}i"]
            }
        }
        foreach j $around {
            dict unset neighbours $j $p
        }
        dict unset neighbours $p
    }

    # the two ports
    if {![dict exists $entries {0 1}]} {
        lappend body {return {0.0 0.0}}
    } else {
        lassign [dict get $entries {0 0}] ar ai
        lassign [dict get $entries {1 1}] dr di
        lassign [dict get $entries {0 1}] br bi
        lappend body \
            "set dr \[expr {$ar*$dr - $ai*$di - ($br*$br - $bi*$bi)}\]" \
            "set di \[expr {$ar*$di + $ai*$dr - 2.0*$br*$bi}\]" \
            {set q [expr {$dr*$dr + $di*$di}]} \
            "list \[expr {-($br*\$dr + $bi*\$di)/\$q}\] \[expr {-($bi*\$dr - $br*\$di)/\$q}\]"
    }
    set name [namespace current]::solve[array size solvers]
    proc $name {values} [join $body \n]
    set solvers($key) $name
}

# Wiring capacitance of the filter's nets from the extracted core, in F
proc derive::read_wires {file} {
    set wires [no_wires]
    set seen {}
    foreach row [read_lines $file "wire load"] {
        lassign $row number line
        if {[catch {llength $line} count] || $count != 2} {
            return -code error "wire load table $file line $number: expected a net and a value"
        }
        lassign $line net value
        if {![dict exists $wires $net]} {
            return -code error "wire load table $file line $number: unknown net $net"
        }
        if {![string is double -strict $value] || $value < 0.0} {
            return -code error "wire load table $file line $number: $net must be zero or a positive number of fF"
        }
        dict set wires $net [expr {$value*1e-15}]
        lappend seen $net
    }
    foreach net [dict keys $wires] {
        if {$net ni $seen} {
            return -code error "wire load table $file: missing net $net"
        }
    }
    return $wires
}

proc derive::no_wires {} {
    set wires [dict create c2 0.0 p1 0.0 p2 0.0 m1 0.0 m2 0.0 b 0.0 ap 0.0]
    foreach name {ax xy yp x y} {
        foreach bit {0 1 2 3} {
            dict set wires $name$bit 0.0
        }
    }
    return $wires
}

proc derive::gain_db {model code scale f} {
    expr {20.0*log10([bitra::network::magnitude [chain_gain $model $code $scale $f]])}
}

# Peak of |chain gain| in the band: grid, then golden section to 0.2 MHz
proc derive::centre {model code scale} {
    variable band_ghz
    variable grid_ghz
    lassign $band_ghz low high
    set steps [expr {int(round(($high - $low)/$grid_ghz))}]
    set best -1
    set best_gain -1.0
    for {set i 0} {$i <= $steps} {incr i} {
        set f [expr {$low + $i*$grid_ghz}]
        set g [bitra::network::magnitude [chain_gain $model $code $scale $f]]
        if {$g > $best_gain} {
            set best_gain $g
            set best $i
        }
    }
    set a [expr {$low + max($best - 1, 0)*$grid_ghz}]
    set b [expr {$low + min($best + 1, $steps)*$grid_ghz}]

    set ratio [expr {(sqrt(5.0) - 1.0)/2.0}]
    set x1 [expr {$b - $ratio*($b - $a)}]
    set x2 [expr {$a + $ratio*($b - $a)}]
    set g1 [bitra::network::magnitude [chain_gain $model $code $scale $x1]]
    set g2 [bitra::network::magnitude [chain_gain $model $code $scale $x2]]
    while {$b - $a > 2e-4} {
        if {$g1 >= $g2} {
            set b $x2
            set x2 $x1
            set g2 $g1
            set x1 [expr {$b - $ratio*($b - $a)}]
            set g1 [bitra::network::magnitude [chain_gain $model $code $scale $x1]]
        } else {
            set a $x1
            set x1 $x2
            set g1 $g2
            set x2 [expr {$a + $ratio*($b - $a)}]
            set g2 [bitra::network::magnitude [chain_gain $model $code $scale $x2]]
        }
    }
    expr {($a + $b)/2.0}
}

# Centres and 40 GHz gains of every code at one cap corner
proc derive::sweep {model scale} {
    variable code_count
    set target [dict get $model target_ghz]
    set rows {}
    for {set code 0} {$code < $code_count} {incr code} {
        lappend rows [list $code [centre $model $code $scale] [gain_db $model $code $scale $target]]
    }
    return $rows
}

# Tester rule on one sweep of rows {code centre gain}, the centre with the
# detector off and the gain at the target with it on: returns
# {picked nearest centre problems}. A neighbour that the pick leads by less
# than min_lead dB may swap with it, so it must pass as well.
proc derive::pick_check {rows target {min_lead 0.0}} {
    variable pick_codes
    variable centre_limit_ghz
    set picked -1
    set nearest -1
    foreach row $rows {
        lassign $row code centre gain
        if {$picked < 0 || $gain > $best_gain} {
            set picked $code
            set best_gain $gain
        }
        set distance [expr {abs($centre - $target)}]
        if {$nearest < 0 || $distance < $best_distance} {
            set nearest $code
            set best_distance $distance
        }
    }
    set centre [lindex $rows $picked 1]

    set candidates [list $picked]
    foreach code [list [expr {$picked - 1}] [expr {$picked + 1}]] {
        if {$code >= 0 && $code < [llength $rows] && $best_gain - [lindex $rows $code 2] < $min_lead} {
            lappend candidates $code
        }
    }

    set problems {}
    if {$nearest ni $candidates} {
        lappend problems "the picked code is not the code centred nearest $target GHz"
    }
    lassign $pick_codes first last
    foreach code $candidates {
        set what [expr {$code == $picked ? "the picked code" : "code $code, which may swap with the pick,"}]
        if {$code < $first || $code > $last} {
            lappend problems "$what lies outside codes $first to $last"
        }
        if {abs([lindex $rows $code 1] - $target) > $centre_limit_ghz} {
            lappend problems "$what is centred more than $centre_limit_ghz GHz from $target GHz"
        }
    }
    list $picked $nearest $centre $problems
}

# Codes of the pick range must span the target
proc derive::reaches {rows target} {
    variable pick_codes
    lassign $pick_codes first last
    set centres {}
    foreach row [lrange $rows $first $last] {
        lappend centres [lindex $row 1]
    }
    set centres [lsort -real $centres]
    expr {[lindex $centres 0] <= $target && $target <= [lindex $centres end]}
}

# Fractional code at which the centres cross the target. Where the centre
# jumps between humps it also passes the target, so the smallest step that
# brackets the target is taken as the crossing.
proc derive::crossing_code {rows target} {
    set crossing ""
    for {set k 0} {$k < [llength $rows] - 1} {incr k} {
        set a [lindex $rows $k 1]
        set b [lindex $rows $k+1 1]
        if {($a - $target)*($b - $target) <= 0.0 && $a != $b} {
            if {$crossing eq "" || abs($a - $b) < $step} {
                set crossing [expr {$k + ($a - $target)/($a - $b)}]
                set step [expr {abs($a - $b)}]
            }
        }
    }
    return $crossing
}

# Fractional code of the largest gain at the target, from a parabola
proc derive::peak_code {rows} {
    set best 0
    foreach row $rows {
        if {[lindex $row 2] > [lindex $rows $best 2]} {
            set best [lindex $row 0]
        }
    }
    if {$best == 0 || $best == [llength $rows] - 1} {
        return $best
    }
    set g0 [lindex $rows $best-1 2]
    set g1 [lindex $rows $best 2]
    set g2 [lindex $rows $best+1 2]
    set curvature [expr {$g0 - 2.0*$g1 + $g2}]
    if {$curvature >= 0.0} {
        return $best
    }
    expr {$best + 0.5*($g0 - $g2)/$curvature}
}

# Centre steps between adjacent codes: {mean largest monotonic}
proc derive::trim_steps {rows} {
    set steps {}
    for {set k 1} {$k < [llength $rows]} {incr k} {
        lappend steps [expr {[lindex $rows $k 1] - [lindex $rows $k-1 1]}]
    }
    set sum 0.0
    set largest 0.0
    set rising 0
    set falling 0
    foreach step $steps {
        set sum [expr {$sum + abs($step)}]
        set largest [expr {max($largest, abs($step))}]
        if {$step > 0.0} {
            incr rising
        } elseif {$step < 0.0} {
            incr falling
        }
    }
    set monotonic [expr {$rising == 0 || $falling == 0}]
    list [expr {$sum/[llength $steps]}] $largest $monotonic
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

proc derive::branch_q {model} {
    variable pi
    set f [expr {[dict get $model target_ghz]*1e9}]
    expr {[dict get $model w0_um]/(2.0*$pi*$f*[dict get $model ron_um_rule]*[dict get $model cu]/2.0)}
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
    variable band_ghz
    set ports [read_ports [dict get $design ports]]
    lassign $band_ghz low high
    set freqs [dict get $ports freqs]
    if {[lindex $freqs 0] > $low || [lindex $freqs end] < $high} {
        return -code error "port table [dict get $design ports] must cover $low to $high GHz"
    }
    set switch [read_switch [dict get $design switch]]
    set corners [dict create]
    if {[dict exists $design corners]} {
        dict for {corner entry} [dict get $design corners] {
            foreach state {off on} {
                set table [read_ports [dict get $entry ports_$state]]
                set freqs [dict get $table freqs]
                if {[lindex $freqs 0] > $low || [lindex $freqs end] < $high} {
                    return -code error "port table [dict get $entry ports_$state] must cover $low to $high GHz"
                }
                dict set corners $corner ports_$state $table
            }
            dict set corners $corner switch [read_switch [dict get $entry switch]]
            dict set corners $corner cap [dict get $entry cap]
            dict set corners $corner res [dict get $entry res]
        }
    }

    set c2 [dict get $design c2]
    set total [inductance_for_zero [expr {[dict get $design zero_ghz]*1e9}] $c2]
    set ratio [dict get $design l_ratio]
    set l2 [expr {$total/(1.0 + $ratio)}]
    set l1 [expr {$total - $l2}]

    set model [dict create \
        ports $ports target_ghz [dict get $design target_ghz] mid_ghz [dict get $design mid_ghz] zero_ghz [dict get $design zero_ghz] \
        c1 [dict get $design c1] c2 $c2 \
        q [dict get $design inductor_q] q_hz [expr {[dict get $design inductor_q_ghz]*1e9}] \
        rh [dict get $design rh] \
        wires [expr {[dict exists $design wire_loads] ? [read_wires [dict get $design wire_loads]] : [no_wires]}] \
        routes [expr {[dict exists $design routes] ? [read_routes [dict get $design routes]] : [route_plan {}]}] \
        switch $switch ron_um_rule [expr {1.0/[dict get $switch on108_gt_0]}] \
        branch_q_min [dict get $design branch_q_min] w0_fixed [dict get $design w0] \
        unit_scales [expr {[dict exists $design unit_scales] ? [dict get $design unit_scales] : {1.0 1.0 1.0 1.0}}] corners $corners \
        extraction_ghz [expr {[dict exists $design extraction_ghz] ? [dict get $design extraction_ghz] : 0.0}] \
        extraction_offset_ghz [expr {[dict exists $design extraction_offset_ghz] ? [dict get $design extraction_offset_ghz] : 0.0}] \
        extraction_slope_ghz [expr {[dict exists $design extraction_slope_ghz] ? [dict get $design extraction_slope_ghz] : 0.0}] \
        srf_shift_ghz [expr {[dict exists $design srf_shift_ghz] ? [dict get $design srf_shift_ghz] : 0.0}] \
        min_lead_db [expr {[dict exists $design min_lead_db] ? [dict get $design min_lead_db] : 0.0}] \
        cpf 0.0 cu 0.0 w0_um 0.0]
    with_inductors $model $l1 $l2
}

proc derive::with_inductors {model l1 l2} {
    dict set model l1 $l1
    dict set model l2 $l2
    dict set model r_l1 [inductor_r $l1 [dict get $model q] [dict get $model q_hz]]
    dict set model r_l2 [inductor_r $l2 [dict get $model q] [dict get $model q_hz]]
    return $model
}

proc derive::with_bank {model cpf cu} {
    dict set model cpf $cpf
    dict set model cu $cu
    dict set model w0_um [width_um $model $cu]
    return $model
}

# First guess from eqs. (19), (21), (22) and (13), with Y0 = Re of the port
# admittances at the target. Eq. (13) holds for weak coupling only.
proc derive::first_guess {model} {
    variable pi
    set target [expr {[dict get $model target_ghz]*1e9}]
    lassign [port_values [dict get $model ports] [dict get $model target_ghz]] ya yb
    set y0 [expr {([lindex $ya 0] + [lindex $yb 0])/2.0}]
    set c1 [dict get $model c1]
    set c2 [dict get $model c2]
    set l1 [dict get $model l1]
    set l2 [dict get $model l2]

    set ct [expr {-[odd_susceptance $target 0.0 $c2 $l1 $l2]/(2.0*$pi*$target)}]
    set cpa [expr {$ct - $c1}]
    set guess [dict create y0 $y0 cpa $cpa cp "" cpf "" \
                   passband_hz [passband_hz $ct $c2 $l1 $l2] cp_peak [expr {$y0/(2.0*$pi*$target)}]]
    if {![catch {cp_from_cpa $cpa $target $y0} cp]} {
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
    set fa [expr {[centre [with_bank $model $cpf $a] 8 1.0] - $target}]
    while {$a < $cu_max} {
        set b [expr {$a*1.15}]
        set fb [expr {[centre [with_bank $model $cpf $b] 8 1.0] - $target}]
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
        set fc [expr {[centre [with_bank $model $cpf $c] 8 1.0] - $target}]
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
    variable code_count
    set target [dict get $model target_ghz]
    set result [dict create target $target]
    dict for {corner tables} [dict get $model corners] {
        set scale [dict get $tables cap]
        set off [corner_model $model $corner off]
        set on [corner_model $model $corner on]
        set rows {}
        for {set code 0} {$code < $code_count} {incr code} {
            set shift [extraction_shift $model $code]
            lappend rows [list $code [expr {[centre $off $code $scale] + $shift}] \
                              [gain_db $on $code $scale [expr {$target - $shift}]]]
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
    dict create rows $rows pick [pick_check $rows $target $min_lead] reach [reaches $rows $target] \
        crossing [crossing_code $rows $target] \
        extracted [list [crossing_code $rows [expr {$target + $extraction + $srf}]] \
                       [crossing_code $rows [expr {$target - $extraction}]]] \
        steps [trim_steps $rows]
}

proc derive::corners_of {result} {
    dict remove $result target extraction_ghz srf_shift_ghz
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
        set worst [expr {max($worst, abs([peak_code $rows] - $crossing))}]
    }
    return $worst
}

# Spare codes: the lowest pick that the allowance admits at any corner
# against the highest, {low high imbalance} in fractional codes
proc derive::balance {result} {
    variable code_count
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
    list $low $high [expr {$low - ($code_count - 1 - $high)}]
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
        set error [expr {abs([centre $trial 8 1.0] - $target)}]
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
    set model [with_inductors $model [dict get $values l1] [dict get $values l2]]
    set model [with_bank $model [dict get $values cpf] [dict get $values cu]]
    dict set model unit_scales [list 1.0 {*}[lmap bit {1 2 3} {expr {[dict get $values cu$bit]/[dict get $values cu]}}]]
    dict set model w0_um [grid_width [dict get $model w0_um]]
    dict set values w0 [dict get $model w0_um]e-6
    list $model $values
}

# Rejection messages of the tester rule, range, steps and balance, one per miss
proc derive::rule_problems {result} {
    variable pick_codes
    variable step_limit_ghz
    variable balance_codes
    set target [dict get $result target]
    lassign $pick_codes first last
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
        "* Bank branch i holds 2^i units of bitra_cu (bitra_cu1 to bitra_cu3 for bits 1 to 3) on each side of a switch of width 2^i bitra_w0" \
        "* cap_cmim sides in metres, squares (w = l)"]
    foreach name {c1 c2 cpf cu cu1 cu2 cu3} {
        lappend lines ".param bitra_$name=[dict get $values $name]"
        lappend lines ".param bitra_${name}_w=[dict get $values ${name}_w]e-6"
    }
    foreach name {w0 l1 l2} {
        lappend lines ".param bitra_$name=[dict get $values $name]"
    }
    join $lines \n
}

proc derive::report_text {sizing} {
    variable pick_codes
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
    lappend out [format "Zero at %g GHz (eq. 6): L1 + L2 = %.1f pH with C2 = %.2f fF, L1/L2 = %g" \
                     [dict get $base zero_ghz] [expr {([dict get $base l1] + [dict get $base l2])*1e12}] \
                     [expr {[dict get $base c2]*$fF}] [dict get $design l_ratio]]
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
    lappend out [format "  bitra_w0   %8.2f um   branch Q %.2f at %g GHz, gate 1.08 V" \
                     [dict get $model w0_um] [branch_q $model] $target]
    lappend out [format "  bitra_l1   %8.2f pH" [expr {[dict get $values l1]*1e12}]]
    lappend out [format "  bitra_l2   %8.2f pH" [expr {[dict get $values l2]*1e12}]]
    lappend out [format "  rh         %8.0f ohm  switch node bias (design input)" [dict get $values rh]]
    lappend out [format "  zero       %8.2f GHz" [expr {[zero_hz [dict get $model c2] [dict get $model l1] [dict get $model l2]]/1e9}]]
    lappend out ""
    lappend out {*}[routes_text $model]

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
        lappend out "Accepted: at every corner the code picked by gain at $target GHz is the code centred nearest it, within codes [join $pick_codes " to "] and within $derive::centre_limit_ghz GHz, also within the extraction allowance; steps, span and spare codes met"
    }
    join $out \n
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
        "Q2's collector to bank 1's Cpf" [route_path $plan "bank1 cpf port"] \
        "bank 1's Cpf to the p1 root" [route_path $plan "bank1 cpf node"] \
        "the p2 root to bank 2's Cpf" [route_path $plan "bank2 cpf node"] \
        "bank 2's Cpf to Q3's base" [route_path $plan "bank2 cpf port"]]
    set sum [tcl::mathop::+ {*}[dict values $parts]]
    lappend out [format "Route L on the filter's path at code 0, %.1f pH in sum against a budget of %.0f pH" \
                     [expr {$sum*$pH}] [expr {$path_budget*$pH}]]
    foreach {part l} $parts {
        lappend out [format "  %-32s %6.1f pH" $part [expr {$l*$pH}]]
    }

    set typ [corner_model $model typ off]
    set scale [dict get $model corners typ cap]
    set with [centre $typ 8 $scale]
    dict set typ routes [route_plan {}]
    set without [centre $typ 8 $scale]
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
        --report ""]
    if {[llength $arguments] % 2} {
        return -code error "usage: tclsh scripts/derive.tcl ?--design FILE? ?--out FILE? ?--report FILE?"
    }
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            return -code error "unknown option $option"
        }
        dict set options $option $value
    }

    set sizing [size [load_design [dict get $options --design]]]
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
