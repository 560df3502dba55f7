# Exact network of the interstage filter, its route plan and generated solver

package require Tcl 8.6
package require bitra::network
package require bitra::routes
package provide bitra::filter_network 1.0

namespace eval bitra::filter_network {
    variable pi [expr {acos(-1.0)}]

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
    variable band_ghz {30.0 50.0}
    variable grid_ghz 0.25

    # nets whose routes are in the network (the banks' buses are on c2, p1, b and p2)
    variable filter_nets {c2 p1 p2 b m1 m2}
}

# Port, switch and wire load tables

proc bitra::filter_network::read_lines {file what} {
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
proc bitra::filter_network::read_ports {file} {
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

proc bitra::filter_network::read_switch {file} {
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
proc bitra::filter_network::port_values {ports f} {
    variable port_cache
    set key [list [dict get $ports file] $f]
    if {[info exists port_cache($key)]} {
        return $port_cache($key)
    }
    set port_cache($key) [interpolate $ports $f]
}

proc bitra::filter_network::interpolate {ports f} {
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

# Wiring capacitance of the filter's nets from the extracted core, in F
proc bitra::filter_network::read_wires {file} {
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

proc bitra::filter_network::no_wires {} {
    set wires [dict create c2 0.0 p1 0.0 p2 0.0 m1 0.0 m2 0.0 b 0.0 ap 0.0]
    foreach name {ax xy yp x y} {
        foreach bit {0 1 2 3} {
            dict set wires $name$bit 0.0
        }
    }
    return $wires
}

# Exact network

# Series resistance of an inductor for its Q at the rated frequency
proc bitra::filter_network::inductor_r {l q q_hz} {
    variable pi
    expr {2.0*$pi*$q_hz*$l/$q}
}

# Bank admittances at w: the fixed Cp with the coupling beside it, and each
# branch as a pi section {series port-shunt node-shunt}. A branch is a unit
# group, the switch and a second unit group in series, with the junction
# capacitance and an rh to vss on both switch nodes and the gate at AC ground.
# Its two inner nodes go by two star-to-delta steps, written out on scalars
# because chain_gain calls this at every frequency.
proc bitra::filter_network::bank {model code scale w} {
    foreach key {cpf cu w0_um rh switch unit_scales wires} {
        set $key [dict get $model $key]
    }
    set switch_scales [expr {[dict exists $model switch_scales] ? [dict get $model switch_scales] : {1.0 1.0 1.0 1.0}}]
    set fixed [list 0.0 [expr {$w*($cpf*$scale + [dict get $wires ap])}]]
    set gh [expr {1.0/$rh}]
    set branches {}
    for {set i 0} {$i < 4} {incr i} {
        set width [expr {$w0_um*(1 << $i)*[lindex $switch_scales $i]}]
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

# Pin capacitances of the resonator's drawn inductors, by net, and the
# capacitance across each; zero for lumped ones. They sit on metal over the
# substrate, so no cap_cmim corner scales them.
proc bitra::filter_network::part_terms {model} {
    set pins [dict create p1 0.0 p2 0.0 m1 0.0 m2 0.0]
    set across [dict create l1 0.0 l2 0.0]
    if {[dict exists $model parts]} {
        foreach name {l1 l2} first {p1 m1} second {p2 m2} {
            set part [dict get $model parts $name]
            dict set pins $first [dict get $part cp]
            dict set pins $second [dict get $part cn]
            dict set across $name [dict get $part cx]
        }
    }
    list $pins $across
}

# Series admittance of L1 or L2 at w, its capacitance across included
proc bitra::filter_network::series_branch {model name across w} {
    bitra::network::add [bitra::network::inductor [dict get $model $name] $w [dict get $model r_$name]] \
        [list 0.0 [expr {$w*[dict get $across $name]}]]
}

# Y21 of the resonator alone between p1 and p2 at f (Hz), as its numerator
# and determinant: L1 with its capacitance across, beside C2, L2 and C2 in
# series with L2's pins and the wiring of m1 and m2 to vss
proc bitra::filter_network::resonator_terms {model f} {
    variable pi
    set w [expr {2.0*$pi*$f}]
    lassign [part_terms $model] pins across
    set wires [dict get $model wires]
    set upper [series_branch $model l1 $across $w]
    set lower [series_branch $model l2 $across $w]
    set coupling [list 0.0 [expr {$w*[dict get $model c2]}]]
    set first [bitra::network::add $coupling $lower [list 0.0 [expr {$w*([dict get $pins m1] + [dict get $wires m1])}]]]
    set second [bitra::network::add $coupling $lower [list 0.0 [expr {$w*([dict get $pins m2] + [dict get $wires m2])}]]]
    set determinant [bitra::network::sub [bitra::network::mul $first $second] [bitra::network::mul $lower $lower]]
    set numerator [bitra::network::add [bitra::network::mul $upper $determinant] \
        [bitra::network::mul [bitra::network::mul $coupling $coupling] $lower]]
    list [bitra::network::scale $numerator -1.0] $determinant
}

proc bitra::filter_network::resonator_y21 {model f} {
    bitra::network::div {*}[resonator_terms $model $f]
}

# Transmission zero of the resonator (Hz), the first from low to high. Y21
# also changes sign through its poles, so the search runs on its numerator.
proc bitra::filter_network::resonator_zero {model low high} {
    set steps 200
    set step [expr {($high - $low)/$steps}]
    set a $low
    set fa [lindex [resonator_terms $model $a] 0 1]
    for {set i 1} {$i <= $steps} {incr i} {
        set b [expr {$low + $i*$step}]
        set fb [lindex [resonator_terms $model $b] 0 1]
        if {($fa > 0.0) != ($fb > 0.0)} {
            for {set k 0} {$k < 60} {incr k} {
                set c [expr {($a + $b)/2.0}]
                set fc [lindex [resonator_terms $model $c] 0 1]
                if {($fc > 0.0) == ($fa > 0.0)} {
                    set a $c
                    set fa $fc
                } else {
                    set b $c
                }
            }
            return [expr {($a + $b)/2.0}]
        }
        set a $b
        set fa $fb
    }
    return -code error [format "the resonator has no zero from %.1f to %.1f GHz" [expr {$low/1e9}] [expr {$high/1e9}]]
}

# Complex chain gain gm1 * Vb/Is * g2 at f (GHz). The admittances go to the
# route plan's solver in the order that route_plan links them.
proc bitra::filter_network::chain_gain {model code scale f} {
    variable pi
    set w [expr {2.0*$pi*$f*1e9}]
    lassign [port_values [dict get $model ports] $f] ya yb gm1 g2
    set wires [dict get $model wires]
    set routes [dict get $model routes]

    set values [concat \
        [bitra::network::add $ya [list 0.0 [expr {$w*[dict get $wires c2]}]]] \
        [bitra::network::add $yb [list 0.0 [expr {$w*[dict get $wires b]}]]]]
    lassign [part_terms $model] pins across
    foreach net {p1 p2 m1 m2} {
        lappend values 0.0 [expr {$w*([dict get $wires $net] + [dict get $pins $net])}]
    }
    foreach name {l1 l2} {
        lappend values {*}[series_branch $model $name $across $w]
    }
    lappend values 0.0 [expr {$w*[dict get $model c1]*$scale}] 0.0 [expr {$w*[dict get $model c2]*$scale}]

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
proc bitra::filter_network::filter_groups {} {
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
proc bitra::filter_network::route_plan {entries {file ""}} {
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
            dict set parent $end [list $start [dict get $entry l] [dict get $entry r]]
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

proc bitra::filter_network::device_name {model nets} {
    if {[llength $nets] < 3} {
        return "$model on [join $nets { and }]"
    }
    return "$model on [join [lrange $nets 0 end-1] {, }] and [lindex $nets end]"
}

# Route table of the drawn core, with L and R for every line
proc bitra::filter_network::read_routes {file} {
    if {![file readable $file]} {
        return -code error "route table $file is not readable"
    }
    route_plan [bitra::routes::segments [bitra::routes::read_table $file]] $file
}

# Route L from the node that holds a device terminal back to its net's root
proc bitra::filter_network::route_path {plan place} {
    set node [dict get $plan places $place]
    set sum 0.0
    while {[dict exists $plan parent $node]} {
        lassign [dict get $plan parent $node] node l
        set sum [expr {$sum + $l}]
    }
    return $sum
}

# Route R from the node that holds a device terminal back to its net's root
proc bitra::filter_network::route_resistance {plan place} {
    lindex [Path $plan [dict get $plan places $place]] 1
}

# Nodes from a node back to its root, and the R along them
proc bitra::filter_network::Path {plan node} {
    set nodes [list $node]
    set sum 0.0
    while {[dict exists $plan parent $node]} {
        lassign [dict get $plan parent $node] node l r
        set sum [expr {$sum + $r}]
        lappend nodes $node
    }
    list $nodes $sum
}

# Each bit's ladder path of one bank, {port node} in ohm at the routes'
# frequency: the R from the point where the bank's four branches part on the
# bus (c2 or b), and the same on the resonator bus (p1 or p2). The part that
# every branch shares is left out, because it adds the same R to any code.
proc bitra::filter_network::ladder_paths {plan bank} {
    set paths {}
    foreach side {a b} {
        set chains {}
        foreach bit {0 1 2 3} {
            lappend chains [lindex [Path $plan [dict get $plan places "bank$bank $side$bit"]] 0]
        }
        # the nearest node that all four chains pass
        set common ""
        foreach node [lindex $chains 0] {
            set shared 1
            foreach chain [lrange $chains 1 end] {
                if {$node ni $chain} {
                    set shared 0
                    break
                }
            }
            if {$shared} {
                set common $node
                break
            }
        }
        set base [lindex [Path $plan $common] 1]
        foreach bit {0 1 2 3} {
            dict set paths $bit $side [expr {[route_resistance $plan "bank$bank $side$bit"] - $base}]
        }
    }
    lmap bit {0 1 2 3} {list [dict get $paths $bit a] [dict get $paths $bit b]}
}

# The nodal solve of one network, generated once as straight-line code on
# scalars, because chain_gain runs it some hundred thousand times. Every node
# but c2 (0) and b (1) is eliminated, the least connected first, and the proc
# returns Vb for a unit current into c2. The admittance matrix is symmetric,
# so only its upper triangle is kept.
proc bitra::filter_network::solver {count links} {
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

# Response

proc bitra::filter_network::gain_db {model code scale f} {
    expr {20.0*log10([bitra::network::magnitude [chain_gain $model $code $scale $f]])}
}

# Peak of |chain gain| in the band: grid, then golden section to 0.2 MHz
proc bitra::filter_network::centre {model code scale} {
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
proc bitra::filter_network::sweep {model scale} {
    variable code_count
    set target [dict get $model target_ghz]
    set rows {}
    for {set code 0} {$code < $code_count} {incr code} {
        lappend rows [list $code [centre $model $code $scale] [gain_db $model $code $scale $target]]
    }
    return $rows
}
