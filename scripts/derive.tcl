#!/usr/bin/env tclsh
# Sizes the BITRA interstage filter and writes circuits/filter_values.spice

package require Tcl 8.6

namespace eval derive {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pi [expr {acos(-1.0)}]

    variable required {
        zero_ghz target_ghz c2 l_ratio c1 w0 branch_q_min rh
        inductor_q inductor_q_ghz ports switch
    }
    variable switch_keys {ron_um_108 ron_um_120 cj_on cj_off cds_on cds_off}
    variable cap_corners {typ 1.0 wcs 1.1 bcs 0.9}
    variable code_count 16
    variable pick_codes {1 14}
    variable centre_limit_ghz 0.45
    variable band_ghz {30.0 50.0}
    variable grid_ghz 0.2

    # cap_cmim at typical: area and perimeter terms, w and l in um
    variable cmim_area 1.5e-15
    variable cmim_edge 0.04e-15
}

lappend auto_path [file join $derive::root lib]
package require bitra::network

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
    } on error {message} {
        return -code error $message
    } finally {
        interp delete $sandbox
    }

    foreach name {zero_ghz target_ghz c2 l_ratio c1 branch_q_min rh inductor_q inductor_q_ghz} {
        positive $name [dict get $design $name]
    }
    set w0 [dict get $design w0]
    if {$w0 ne "rule"} {
        positive w0 $w0
    }
    if {[dict get $design zero_ghz] <= [dict get $design target_ghz]} {
        return -code error "design file $file: zero_ghz must lie above target_ghz"
    }

    set base [file dirname [file normalize $file]]
    foreach name {ports switch} {
        dict set design $name [file join $base [dict get $design $name]]
    }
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
        if {![string is double -strict $value] || $value < 0.0} {
            return -code error "switch table $file line $number: $key must be a number of at least zero"
        }
        dict set table $key [expr {double($value)}]
    }
    foreach key $switch_keys {
        if {![dict exists $table $key]} {
            return -code error "switch table $file: missing entry $key"
        }
    }
    if {[dict get $table ron_um_108] <= 0.0 || [dict get $table ron_um_120] <= 0.0} {
        return -code error "switch table $file: on-resistance must be above zero"
    }
    return $table
}

# Port admittances and stage gains at f (GHz), linear in frequency
proc derive::port_values {ports f} {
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

proc derive::branch_width {cu q_min ron_um f} {
    variable pi
    expr {$q_min*2.0*$pi*$f*$ron_um*$cu}
}

# One bank as a pi section {series port-shunt resonator-shunt} at w.
# Each branch node x is removed by a star-to-delta step, inlined for speed.
proc derive::bank {model code scale w} {
    dict with model {}
    set gh [expr {1.0/$rh}]
    set series_re 0.0
    set series_im [expr {$w*$cpf*$scale}]
    set port_re 0.0
    set port_im 0.0
    set node_re $gh
    set node_im 0.0
    for {set i 0} {$i < 4} {incr i} {
        set width [expr {$w0_um*(1 << $i)}]
        set bi [expr {$w*$cu*$scale*(1 << $i)}]
        if {$code & (1 << $i)} {
            set gj [expr {$w*$width*$cj_on}]
            set qr [expr {$width/$ron_um}]
            set qi [expr {$w*$width*$cds_on}]
        } else {
            set gj [expr {$w*$width*$cj_off}]
            set qr 0.0
            set qi [expr {$w*$width*$cds_off}]
        }
        # star sum S = ya + yg + yp with ya = j bi, yg = gh + j gj
        set sr [expr {$gh + $qr}]
        set si [expr {$bi + $gj + $qi}]
        set d [expr {$sr*$sr + $si*$si}]
        set ur [expr {$sr/$d}]
        set ui [expr {-$si/$d}]
        # ya*yp/S, ya*yg/S, yp*yg/S
        set ar [expr {-$bi*$qi}]
        set ai [expr {$bi*$qr}]
        set series_re [expr {$series_re + $ar*$ur - $ai*$ui}]
        set series_im [expr {$series_im + $ar*$ui + $ai*$ur}]
        set ar [expr {-$bi*$gj}]
        set ai [expr {$bi*$gh}]
        set port_re [expr {$port_re + $ar*$ur - $ai*$ui}]
        set port_im [expr {$port_im + $ar*$ui + $ai*$ur}]
        set ar [expr {$qr*$gh - $qi*$gj}]
        set ai [expr {$qr*$gj + $qi*$gh}]
        set node_re [expr {$node_re + $ar*$ur - $ai*$ui}]
        set node_im [expr {$node_im + $ar*$ui + $ai*$ur + $gj}]
    }
    list [list $series_re $series_im] [list $port_re $port_im] [list $node_re $node_im]
}

# Complex chain gain gm1 * Vb/Is * g2 at f (GHz)
proc derive::chain_gain {model code scale f} {
    variable pi
    set w [expr {2.0*$pi*$f*1e9}]
    lassign [port_values [dict get $model ports] $f] ya yb gm1 g2

    set c1 [expr {[dict get $model c1]*$scale}]
    set c2 [expr {[dict get $model c2]*$scale}]
    set l1 [dict get $model l1]
    set l2 [dict get $model l2]
    set y_l1 [bitra::network::inductor $l1 $w [dict get $model r_l1]]
    set z_arm [list [dict get $model r_l2] [expr {$w*$l2 - 2.0/($w*$c2)}]]
    set y_arm [bitra::network::inverse $z_arm]
    set y_c1 [list 0.0 [expr {$w*$c1}]]

    lassign [bank $model $code $scale $w] across to_port to_node

    # nodes a, p1, p2, b
    set y_ring [bitra::network::add $y_l1 $y_arm]
    set y_port [bitra::network::add $across $to_port]
    set y_node [bitra::network::add $across $to_node $y_c1 $y_ring]
    set minus_across [bitra::network::scale $across -1.0]
    set minus_ring [bitra::network::scale $y_ring -1.0]
    set zero {0.0 0.0}
    set m [list \
        [list [bitra::network::add $ya $y_port] $minus_across $zero $zero] \
        [list $minus_across $y_node $minus_ring $zero] \
        [list $zero $minus_ring $y_node $minus_across] \
        [list $zero $zero $minus_across [bitra::network::add $yb $y_port]]]

    set rhs [lrepeat 4 {0.0 0.0}]
    bitra::network::inject rhs 1 {1.0 0.0}
    set vb [lindex [bitra::network::solve $m $rhs] 3]
    bitra::network::mul [bitra::network::mul $gm1 $vb] $g2
}

proc derive::gain_db {model code scale f} {
    expr {20.0*log10([bitra::network::magnitude [chain_gain $model $code $scale $f]])}
}

# Peak of |chain gain| in the band: grid, then golden section to 0.1 MHz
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
    while {$b - $a > 1e-4} {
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

# Tester rule on one sweep: returns {picked nearest centre problems}
proc derive::pick_check {rows target} {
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

    set problems {}
    if {$picked != $nearest} {
        lappend problems "the picked code is not the code centred nearest $target GHz"
    }
    lassign $pick_codes first last
    if {$picked < $first || $picked > $last} {
        lappend problems "the picked code lies outside codes $first to $last"
    }
    if {abs($centre - $target) > $centre_limit_ghz} {
        lappend problems "the picked centre is more than $centre_limit_ghz GHz from $target GHz"
    }
    list $picked $nearest $centre $problems
}

# Codes 1 to 14 must span the target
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

proc derive::code_centre {model code scale} {
    centre $model $code $scale
}

# Sizing

# Square cap_cmim side (um) for C, rounded to 0.01 um, and its capacitance
proc derive::cmim_side {c} {
    variable cmim_area
    variable cmim_edge
    set a $cmim_area
    set b [expr {4.0*$cmim_edge}]
    set side [expr {(-$b + sqrt($b*$b + 4.0*$a*$c))/(2.0*$a)}]
    set side [expr {round($side*100.0)/100.0}]
    if {$side <= 0.0} {
        return -code error "capacitance [format %.3g $c] F is too small for a cap_cmim"
    }
    list $side [expr {$a*$side*$side + $b*$side}]
}

proc derive::width_um {model cu} {
    set rule [expr {[branch_width $cu [dict get $model branch_q_min] \
                         [dict get $model ron_um_rule] [dict get $model target_ghz]e9] \
                         *[dict get $model rule_scale]}]
    if {[dict get $model w0_fixed] eq "rule"} {
        return [expr {ceil($rule*100.0 - 1e-9)/100.0}]
    }
    set w0 [expr {[dict get $model w0_fixed]*1e6}]
    if {$w0 < $rule} {
        return -code error [format "switch unit width %.2f um gives a branch Q below %g (needs %.2f um)" \
                                $w0 [dict get $model branch_q_min] $rule]
    }
    return $w0
}

proc derive::base_model {design} {
    set ports [read_ports [dict get $design ports]]
    set switch [read_switch [dict get $design switch]]
    set zero [expr {[dict get $design zero_ghz]*1e9}]
    set c2 [dict get $design c2]
    set total [inductance_for_zero $zero $c2]
    set ratio [dict get $design l_ratio]
    set l2 [expr {$total/(1.0 + $ratio)}]
    set l1 [expr {$total - $l2}]
    set q [dict get $design inductor_q]
    set q_hz [expr {[dict get $design inductor_q_ghz]*1e9}]

    dict create \
        ports $ports target_ghz [dict get $design target_ghz] zero_ghz [dict get $design zero_ghz] \
        c1 [dict get $design c1] c2 $c2 l1 $l1 l2 $l2 \
        r_l1 [inductor_r $l1 $q $q_hz] r_l2 [inductor_r $l2 $q $q_hz] \
        rh [dict get $design rh] \
        ron_um [dict get $switch ron_um_120] ron_um_rule [dict get $switch ron_um_108] \
        cj_on [dict get $switch cj_on] cj_off [dict get $switch cj_off] \
        cds_on [dict get $switch cds_on] cds_off [dict get $switch cds_off] \
        branch_q_min [dict get $design branch_q_min] w0_fixed [dict get $design w0] \
        rule_scale [dict get $derive::cap_corners wcs] \
        cpf 0.0 cu 0.0 w0_um 0.0
}

# First guess from eqs. (19), (21), (22) and (13)
proc derive::first_guess {model} {
    set target [expr {[dict get $model target_ghz]*1e9}]
    lassign [port_values [dict get $model ports] [dict get $model target_ghz]] ya yb
    set y0 [expr {([lindex $ya 0] + [lindex $yb 0])/2.0}]
    set c2 [dict get $model c2]
    set l1 [dict get $model l1]
    set l2 [dict get $model l2]
    set c1 [dict get $model c1]

    set guess [dict create y0 $y0]
    foreach {name f} [list high [expr {$target*43.0/40.0}] mid $target low [expr {$target*37.0/40.0}]] {
        set ct [expr {-[odd_susceptance $f 0.0 $c2 $l1 $l2]/(2.0*$derive::pi*$f)}]
        set cpa [expr {$ct - $c1}]
        dict set guess cpa_$name $cpa
        if {[catch {cp_from_cpa $cpa $f $y0} cp]} {
            dict set guess cp_$name ""
        } else {
            dict set guess cp_$name $cp
        }
    }
    dict set guess check_hz [passband_hz [expr {$c1 + [dict get $guess cpa_mid]}] $c2 $l1 $l2]

    set cp_mid [dict get $guess cp_mid]
    set cp_high [dict get $guess cp_high]
    set cp_low [dict get $guess cp_low]
    if {$cp_mid eq ""} {
        set cp_mid [expr {$y0/(2.0*$derive::pi*$target)}]
        dict set guess note "eq. (13) cannot reach the target, so Cp starts at its peak"
    }
    if {$cp_high ne "" && $cp_low ne "" && $cp_low > $cp_high} {
        set cu [expr {($cp_low - $cp_high)/15.0}]
    } else {
        set cu [expr {$cp_mid/16.0}]
    }
    dict set guess cu $cu
    dict set guess cpf [expr {max($cp_mid - 8.0*$cu, $cu)}]
    return $guess
}

proc derive::with_bank {model cpf cu} {
    dict set model cpf $cpf
    dict set model cu $cu
    dict set model w0_um [width_um $model $cu]
    return $model
}

# Kit limit on a cap_cmim side
namespace eval derive {
    variable cmim_min_um 1.14
    variable cu_max 20e-15
}

proc derive::cmim_min {} {
    variable cmim_min_um
    variable cmim_area
    variable cmim_edge
    expr {$cmim_area*$cmim_min_um*$cmim_min_um + 4.0*$cmim_edge*$cmim_min_um}
}

# Cu that puts code 8 on the target at cap typ, for a given Cpf. The centre
# can jump between the humps of an overcoupled response, so the root found
# in a bracket is kept only if it is a true crossing.
proc derive::fit_cu {model cpf} {
    variable cu_max
    set target [dict get $model target_ghz]
    set a [cmim_min]
    set fa [expr {[centre [with_bank $model $cpf $a] 8 1.0] - $target}]
    if {$fa < 0.0} {
        return ""
    }
    while {$a < $cu_max} {
        set b [expr {$a*1.15}]
        set fb [expr {[centre [with_bank $model $cpf $b] 8 1.0] - $target}]
        if {$fb <= 0.0} {
            return [code8_root $model $cpf $a $fa $b $fb]
        }
        set a $b
        set fa $fb
    }
    return ""
}

# Illinois regula falsi on the code 8 centre against Cu
proc derive::code8_root {model cpf a fa b fb} {
    set target [dict get $model target_ghz]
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

# Every corner: sweep rows, pick, reach
proc derive::evaluate {model} {
    variable cap_corners
    set target [dict get $model target_ghz]
    set result [dict create target $target]
    foreach {corner scale} $cap_corners {
        set rows [sweep $model $scale]
        dict set result $corner rows $rows
        dict set result $corner pick [pick_check $rows $target]
        dict set result $corner reach [reaches $rows $target]
    }
    return $result
}

# Fractional code at which the centres cross the target
proc derive::crossing_code {rows target} {
    for {set k 0} {$k < [llength $rows] - 1} {incr k} {
        set a [lindex $rows $k 1]
        set b [lindex $rows $k+1 1]
        if {($a - $target)*($b - $target) <= 0.0 && $a != $b} {
            return [expr {$k + ($a - $target)/($a - $b)}]
        }
    }
    return ""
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

# Worst distance, in codes, between the gain peak and the centred code
proc derive::pick_offset {result} {
    variable cap_corners
    set worst 0.0
    foreach {corner scale} $cap_corners {
        set rows [dict get $result $corner rows]
        set crossing [crossing_code $rows [dict get $result target]]
        if {$crossing eq ""} {
            return 99.0
        }
        set worst [expr {max($worst, abs([peak_code $rows] - $crossing))}]
    }
    return $worst
}
