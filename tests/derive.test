# Tests of scripts/derive.tcl and bitra::network

package require tcltest 2.5

# Helpers and tests live in their own namespace, so this file can share an
# interpreter with the other test files
namespace eval ::bitra_derive_test {
    namespace import ::tcltest::*

    variable project_root [file dirname [file dirname [file normalize [info script]]]]
    lappend auto_path [file join $project_root lib]
    package require bitra::network
    source [file join $project_root scripts derive.tcl]
    variable cases [file join $project_root tests cases derive]
    variable pi [expr {acos(-1.0)}]

    proc relative_error {value reference} {
        expr {abs($value - $reference)/abs($reference)}
    }

    # Temporary files

    variable scratch_files {}
    proc scratch {text} {
        variable scratch_files
        set channel [file tempfile path]
        puts -nonewline $channel $text
        close $channel
        lappend scratch_files $path
        return $path
    }

    proc read_text {path} {
        set channel [open $path]
        set text [read $channel]
        close $channel
        return $text
    }

    proc committed_design_without {name} {
        variable cases
        set kept {}
        foreach line [split [read_text [file join $cases design.tcl]] \n] {
            if {![regexp "^\\s*set\\s+$name\\s" $line]} {
                lappend kept $line
            }
        }
        join $kept \n
    }

    # Odd-mode admittance of the lossless BCSRR loaded by ct on both ports,
    # from a nodal solve with opposite currents into p1 and p2
    proc odd_admittance {f ct c2 l1 l2} {
        variable pi
        set w [expr {2.0*$pi*$f}]
        set m [bitra::network::matrix 2]
        bitra::network::stamp m 1 0 [bitra::network::capacitor $ct $w]
        bitra::network::stamp m 2 0 [bitra::network::capacitor $ct $w]
        bitra::network::stamp m 1 2 [bitra::network::inductor $l1 $w]
        bitra::network::stamp m 1 2 [bitra::network::series \
            [bitra::network::capacitor $c2 $w] [bitra::network::inductor $l2 $w] \
            [bitra::network::capacitor $c2 $w]]
        set rhs [lrepeat 2 {0.0 0.0}]
        bitra::network::inject rhs 1 {1.0 0.0}
        bitra::network::inject rhs 2 {-1.0 0.0}
        lassign [bitra::network::solve $m $rhs] v1 v2
        bitra::network::div {1.0 0.0} $v1
    }

    # Passband of the odd mode: Im(Yodd) = 0, by bisection
    proc odd_zero {ct c2 l1 l2 low high} {
        set f_low [bitra::network::imag [odd_admittance $low $ct $c2 $l1 $l2]]
        if {$f_low > 0.0 || [bitra::network::imag [odd_admittance $high $ct $c2 $l1 $l2]] < 0.0} {
            error "odd-mode susceptance does not change sign between $low and $high Hz"
        }
        while {$high - $low > 1e3} {
            set middle [expr {($low + $high)/2.0}]
            if {[bitra::network::imag [odd_admittance $middle $ct $c2 $l1 $l2]] < 0.0} {
                set low $middle
            } else {
                set high $middle
            }
        }
        expr {($low + $high)/2.0}
    }

    # Eq. (20) exactly as printed in the reference, for comparison only
    proc printed_eq20 {ct c2 l1 l2} {
        variable pi
        set s [expr {($ct*$l1 + ($l1 + $l2)*$c2)/2.0}]
        set t [expr {$l1*$l2*$c2*$ct}]
        expr {sqrt(2.0*(-$s + sqrt($s*$s + $t))/$t)/(2.0*$pi)}
    }

    # Exact network between 50 ohm ports (chain gain = S21) with ideal
    # switches; the inductors keep their Q = 15 loss unless told lossless.
    # step is the capacitance one unit adds when its switch closes, so each
    # side of a branch carries two of it.
    proc fifty_ohm_model {c1 c2 l1 l2 cpf step {inductors lossy}} {
        variable cases
        set cu [expr {2.0*$step}]
        set design [dict create zero_ghz 64 target_ghz 40 mid_ghz 40 c2 $c2 l_ratio 1.0 c1 $c1 \
            w0 1e-6 branch_q_min 10 rh 1e15 c_wire 0.0 inductor_q 15 inductor_q_ghz 40 \
            ports [file join $cases ports_50ohm.txt] switch [file join $cases switch_ideal.txt]]
        set model [derive::base_model $design]
        set model [derive::with_inductors $model $l1 $l2]
        if {$inductors eq "lossless"} {
            dict set model r_l1 0.0
            dict set model r_l2 0.0
        }
        derive::with_bank $model $cpf $cu
    }

    # The committed design's base model on the network without routes
    proc base_model {} {
        variable cases
        set design [derive::load_design [file join $cases design.tcl]]
        dict unset design routes
        derive::base_model $design
    }

    # A filter sized without routes, at typ with the detector off, on a route
    # plan of the entries given
    proc typ_model {entries} {
        variable typ_base
        if {![info exists typ_base]} {
            set model [base_model]
            dict set model c1 2.204e-15
            dict set model c2 65.006e-15
            set model [derive::with_inductors $model 117.10e-12 73.185e-12]
            set model [derive::with_bank $model 34.604e-15 10.877e-15]
            dict set model unit_scales {1.0 0.8777 0.8777 0.8501}
            dict set model w0_um 9.48
            set typ_base [derive::corner_model $model typ off]
        }
        dict set typ_base routes [derive::route_plan $entries]
        return $typ_base
    }

    proc centres {model {codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}}} {
        lmap code $codes {derive::centre $model $code 1.0}
    }

    # A route entry as bitra::routes::segments gives it, with L in H and
    # R of 20 mohm a pH
    variable line_count 0
    proc segment {net from to l {matches {}}} {
        variable line_count
        dict create net $net from $from to $to layer metal6 length 10.0 width 2.0 height 4.9 \
            matches $matches line [incr line_count] l $l r [expr {$l*2e10}]
    }

    # Both banks as ladders. upper holds the L of each upper bus segment from
    # the net's root {feed cpf a0 a1 a2 a3}, lower that of the lower bus from
    # the resonator node {b3 b2 b1 b0 cpf}.
    proc ladders {upper lower} {
        set entries {}
        foreach {bank port node} {1 c2 p1 2 b p2} {
            set inner xfilter_xbank${bank}_
            lassign $upper feed cpf
            lappend entries [segment $port $port feed $feed] \
                [segment $port feed cpf $cpf [list [list cap_cmim {} [list $port $node] 0 1]]]
            set from feed
            foreach bit {0 1 2 3} l [lrange $upper 2 5] {
                lappend entries [segment $port $from a$bit $l \
                                     [list [list cap_cmim {} [list $port ${inner}x$bit] 0 [expr {1 << $bit}]]]]
                set from a$bit
            }
            set from $node
            foreach bit {3 2 1 0} l [lrange $lower 0 3] {
                lappend entries [segment $node $from b$bit $l \
                                     [list [list cap_cmim {} [list ${inner}y$bit $node] 1 [expr {1 << $bit}]]]]
                set from b$bit
            }
            lappend entries [segment $node $from cpf [lindex $lower 4] [list [list cap_cmim {} [list $port $node] 1 1]]]
        }
        return $entries
    }

    # Chain gain from a nodal solve with every net kept as a node (c2 1, p1 2,
    # p2 3, m1 4, m2 5, b 6) and, for feed above zero, that L (H) between c2
    # and a node 7 that holds bank 1's upper plates
    proc reference_gain {model code scale feed f} {
        variable pi
        set w [expr {2.0*$pi*$f*1e9}]
        lassign [derive::port_values [dict get $model ports] $f] ya yb gm1 g2
        set wires [dict get $model wires]
        set count [expr {$feed > 0.0 ? 7 : 6}]
        set top [expr {$feed > 0.0 ? 7 : 1}]
        set m [bitra::network::matrix $count]
        bitra::network::stamp m 1 0 $ya
        bitra::network::stamp m 6 0 $yb
        foreach {net node} {c2 1 p1 2 p2 3 m1 4 m2 5 b 6} {
            bitra::network::stamp m $node 0 [bitra::network::capacitor [dict get $wires $net] $w]
        }
        bitra::network::stamp m 2 3 [bitra::network::inductor [dict get $model l1] $w [dict get $model r_l1]]
        bitra::network::stamp m 4 5 [bitra::network::inductor [dict get $model l2] $w [dict get $model r_l2]]
        foreach {node arm} {2 4 3 5} {
            bitra::network::stamp m $node 0 [bitra::network::capacitor [expr {[dict get $model c1]*$scale}] $w]
            bitra::network::stamp m $node $arm [bitra::network::capacitor [expr {[dict get $model c2]*$scale}] $w]
        }
        lassign [derive::bank $model $code $scale $w] fixed branches
        foreach {port node} [list $top 2 6 3] {
            bitra::network::stamp m $port $node $fixed
            foreach branch $branches {
                lassign $branch across to_port to_node
                bitra::network::stamp m $port $node $across
                bitra::network::stamp m $port 0 $to_port
                bitra::network::stamp m $node 0 $to_node
            }
        }
        if {$feed > 0.0} {
            bitra::network::stamp m 1 7 [bitra::network::inductor $feed $w [expr {$feed*2e10}]]
        }
        set rhs [lrepeat $count {0.0 0.0}]
        bitra::network::inject rhs 1 {1.0 0.0}
        set vb [lindex [bitra::network::solve $m $rhs] 5]
        bitra::network::mul [bitra::network::mul $gm1 $vb] $g2
    }

    # Frequency (GHz) of the largest |gain| of a command that takes f last:
    # a 0.25 GHz grid from 30 to 50 GHz, then golden section
    proc peak_ghz {command} {
        set best 0
        set best_gain -1.0
        for {set i 0} {$i <= 80} {incr i} {
            set gain [bitra::network::magnitude [{*}$command [expr {30.0 + 0.25*$i}]]]
            if {$gain > $best_gain} {
                set best $i
                set best_gain $gain
            }
        }
        set a [expr {30.0 + 0.25*max($best - 1, 0)}]
        set b [expr {30.0 + 0.25*min($best + 1, 80)}]
        set ratio [expr {(sqrt(5.0) - 1.0)/2.0}]
        while {$b - $a > 1e-4} {
            set x1 [expr {$b - $ratio*($b - $a)}]
            set x2 [expr {$a + $ratio*($b - $a)}]
            if {[bitra::network::magnitude [{*}$command $x1]] > [bitra::network::magnitude [{*}$command $x2]]} {
                set b $x2
            } else {
                set a $x1
            }
        }
        expr {($a + $b)/2.0}
    }

    # Frequency (GHz) of least |S21| between low and high, by golden section
    proc null_ghz {model low high} {
        set ratio [expr {(sqrt(5.0) - 1.0)/2.0}]
        set a $low
        set b $high
        while {$b - $a > 1e-4} {
            set x1 [expr {$b - $ratio*($b - $a)}]
            set x2 [expr {$a + $ratio*($b - $a)}]
            if {[derive::gain_db $model 0 1.0 $x1] < [derive::gain_db $model 0 1.0 $x2]} {
                set b $x2
            } else {
                set a $x1
            }
        }
        expr {($a + $b)/2.0}
    }

    # Nodal solver

    test network-1.1 {series RLC between two 50 ohm ports: |S21| at resonance and off it} -body {
        set l 1e-9
        set c 100e-15
        set r 10.0
        set results {}
        foreach f [list [expr {1.0/(2.0*$pi*sqrt($l*$c))}] 10e9] {
            set w [expr {2.0*$pi*$f}]
            set m [bitra::network::matrix 3]
            bitra::network::stamp m 1 0 [bitra::network::resistor 50.0]
            bitra::network::stamp m 1 2 [bitra::network::inductor $l $w $r]
            bitra::network::stamp m 2 3 [bitra::network::capacitor $c $w]
            bitra::network::stamp m 3 0 [bitra::network::resistor 50.0]
            set rhs [lrepeat 3 {0.0 0.0}]
            bitra::network::inject rhs 1 [list [expr {1.0/50.0}] 0.0]
            set s21 [bitra::network::scale [lindex [bitra::network::solve $m $rhs] 2] 2.0]
            set z [list [expr {100.0 + $r}] [expr {$w*$l - 1.0/($w*$c)}]]
            set expected [bitra::network::div {100.0 0.0} $z]
            lappend results [expr {abs([bitra::network::magnitude $s21] - [bitra::network::magnitude $expected]) < 1e-9}] \
                [expr {abs([bitra::network::phase $s21] - [bitra::network::phase $expected]) < 1e-9}]
        }
        list $results [format %.6f [bitra::network::magnitude $s21]]
    } -result {{1 1 1 1} 0.683935}

    test network-1.2 {series RLC: |S21| peaks at 1/(2 pi sqrt(LC)) with 100/110} -body {
        set l 1e-9
        set c 100e-15
        set best 0.0
        set best_f 0.0
        for {set f 14.0e9} {$f <= 18.0e9} {set f [expr {$f + 1e6}]} {
            set w [expr {2.0*$pi*$f}]
            set m [bitra::network::matrix 3]
            bitra::network::stamp m 1 0 {0.02 0.0}
            bitra::network::stamp m 1 2 [bitra::network::inductor $l $w 10.0]
            bitra::network::stamp m 2 3 [bitra::network::capacitor $c $w]
            bitra::network::stamp m 3 0 {0.02 0.0}
            set rhs [lrepeat 3 {0.0 0.0}]
            bitra::network::inject rhs 1 {0.02 0.0}
            set g [expr {2.0*[bitra::network::magnitude [lindex [bitra::network::solve $m $rhs] 2]]}]
            if {$g > $best} {
                set best $g
                set best_f $f
            }
        }
        list [format %.3f [expr {$best_f/1e9}]] [format %.5f $best]
    } -result {15.915 0.90909}

    test network-1.3 {RC divider: a current into R parallel C gives I/(G + jwC)} -body {
        set w [expr {2.0*$pi*1e9}]
        set m [bitra::network::matrix 1]
        bitra::network::stamp m 1 0 [bitra::network::resistor 1000.0]
        bitra::network::stamp m 1 0 [bitra::network::capacitor 159.15494309189535e-15 $w]
        set rhs {{1e-3 0.0}}
        set v [lindex [bitra::network::solve $m $rhs] 0]
        list [format %.6f [bitra::network::real $v]] [format %.6f [bitra::network::imag $v]]
    } -result {0.500000 -0.500000}

    test network-1.4 {star-to-delta gives the node voltages of the full star} -body {
        set ya {0.0 0.012}
        set yg {0.002 0.004}
        set yp {0.03 0.001}
        set m [bitra::network::matrix 3]
        bitra::network::stamp m 1 0 {0.02 0.0}
        bitra::network::stamp m 2 0 {0.01 0.003}
        bitra::network::stamp m 1 3 $ya
        bitra::network::stamp m 3 0 $yg
        bitra::network::stamp m 3 2 $yp
        set rhs [lrepeat 3 {0.0 0.0}]
        bitra::network::inject rhs 1 {1.0 0.0}
        set full [lrange [bitra::network::solve $m $rhs] 0 1]

        lassign [bitra::network::star_delta $ya $yg $yp] across to_a to_p
        set m [bitra::network::matrix 2]
        bitra::network::stamp m 1 0 {0.02 0.0}
        bitra::network::stamp m 2 0 {0.01 0.003}
        bitra::network::stamp m 1 2 $across
        bitra::network::stamp m 1 0 $to_a
        bitra::network::stamp m 2 0 $to_p
        set reduced [bitra::network::solve $m [lrange $rhs 0 1]]
        set worst 0.0
        foreach x $full y $reduced {
            set worst [expr {max($worst, [bitra::network::magnitude [bitra::network::sub $x $y]])}]
        }
        expr {$worst < 1e-12*[bitra::network::magnitude [lindex $full 0]]}
    } -result 1

    test network-1.5 {a singular nodal matrix is an error} -body {
        set m [bitra::network::matrix 2]
        bitra::network::stamp m 1 2 {0.0 0.01}
        bitra::network::solve $m {{1.0 0.0} {0.0 0.0}}
    } -returnCodes error -match glob -result {singular nodal matrix*}

    test network-1.6 {a bank's branches as pi sections match the nodal solve with every branch node kept} -body {
        set model [derive::with_bank [base_model] 60e-15 3.5e-15]
        set code 5
        set scale 1.1
        set w [expr {2.0*$pi*40e9}]
        lassign [derive::bank $model $code $scale $w] across branches
        set to_port {0.0 0.0}
        set to_node {0.0 0.0}
        foreach branch $branches {
            set across [bitra::network::add $across [lindex $branch 0]]
            set to_port [bitra::network::add $to_port [lindex $branch 1]]
            set to_node [bitra::network::add $to_node [lindex $branch 2]]
        }

        # nodes: a 1, p 2, x_i 3 + 2 i, y_i 4 + 2 i
        set m [bitra::network::matrix 10]
        set cu [expr {[dict get $model cu]*$scale}]
        set gh [expr {1.0/[dict get $model rh]}]
        set switch [dict get $model switch]
        set wires [dict get $model wires]
        bitra::network::stamp m 1 2 [bitra::network::capacitor [expr {[dict get $model cpf]*$scale + [dict get $wires ap]}] $w]
        for {set i 0} {$i < 4} {incr i} {
            set x [expr {3 + 2*$i}]
            set y [expr {4 + 2*$i}]
            set width [expr {[dict get $model w0_um]*(1 << $i)}]
            set state [expr {($code >> $i) & 1 ? "on" : "off"}]
            set units [expr {[lindex [dict get $model unit_scales] $i]*(1 << $i)}]
            foreach quantity {gt ct gx cx gy cy} {
                set $quantity [expr {$width*[dict get $switch ${state}_${quantity}_$i]}]
            }
            bitra::network::stamp m 1 $x [bitra::network::capacitor [expr {$cu*$units + [dict get $wires ax$i]}] $w]
            bitra::network::stamp m $y 2 [bitra::network::capacitor [expr {$cu*$units + [dict get $wires yp$i]}] $w]
            bitra::network::stamp m $x $y [list $gt [expr {$w*($ct + [dict get $wires xy$i])}]]
            bitra::network::stamp m $x 0 [list [expr {$gh + $gx}] [expr {$w*($cx + [dict get $wires x$i])}]]
            bitra::network::stamp m $y 0 [list [expr {$gh + $gy}] [expr {$w*($cy + [dict get $wires y$i])}]]
        }
        set columns {}
        foreach node {1 2} {
            set rhs [lrepeat 10 {0.0 0.0}]
            bitra::network::inject rhs $node {1.0 0.0}
            lappend columns [lrange [bitra::network::solve $m $rhs] 0 1]
        }
        # Z of the two ports, then Y = Z^-1 column by column
        set z [list [list [lindex $columns 0 0] [lindex $columns 1 0]] [list [lindex $columns 0 1] [lindex $columns 1 1]]]
        set y1 [bitra::network::solve $z {{1.0 0.0} {0.0 0.0}}]
        set y2 [bitra::network::solve $z {{0.0 0.0} {1.0 0.0}}]
        set expected [list [bitra::network::add $across $to_port] [bitra::network::scale $across -1.0] \
                          [bitra::network::add $across $to_node]]
        set found [list [lindex $y1 0] [lindex $y1 1] [lindex $y2 1]]
        set worst 0.0
        foreach e $expected f $found {
            set worst [expr {max($worst, [bitra::network::magnitude [bitra::network::sub $e $f]]/[bitra::network::magnitude $e])}]
        }
        expr {$worst < 1e-9}
    } -result 1

    # Route network

    test route-1.1 {with no route lines and with every route of zero length, every centre is the nodal solve's within 0.01 GHz} -body {
        set reference [typ_model {}]
        set worst 0.0
        foreach entries [list {} [ladders {0 0 0 0 0 0} {0 0 0 0 0}]] {
            set model [typ_model $entries]
            foreach code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} found [centres $model] {
                set expected [peak_ghz [list [namespace current]::reference_gain $reference $code 1.0 0.0]]
                set worst [expr {max($worst, abs($found - $expected))}]
            }
        }
        list [llength [dict get [typ_model [ladders {0 0 0 0 0 0} {0 0 0 0 0}]] routes impedances]] [expr {$worst < 0.01}]
    } -result {0 1}

    # bank 1's fixed Cp and upper units, all on one node fed from c2
    variable bank1_upper [list [list cap_cmim {} {c2 p1} 0 1]]
    foreach bit {0 1 2 3} {
        lappend bank1_upper [list cap_cmim {} [list c2 xfilter_xbank1_x$bit] 0 [expr {1 << $bit}]]
    }
    unset bit

    test route-1.2 {5 pH from c2 to bank 1 moves codes 0, 8 and 15 as the nodal solve with that L does, within 0.01 GHz} -body {
        set model [typ_model [list [segment c2 c2 bank 5e-12 $bank1_upper]]]
        set reference [typ_model {}]
        set worst 0.0
        foreach code {0 8 15} found [centres $model {0 8 15}] {
            set expected [peak_ghz [list [namespace current]::reference_gain $reference $code 1.0 5e-12]]
            set worst [expr {max($worst, abs($found - $expected))}]
        }
        expr {$worst < 0.01}
    } -result 1

    test route-1.3 {a route on the c2 side lowers every centre, and twice its L lowers it 1.8 to 2.3 times as far} -body {
        set none [centres [typ_model {}]]
        set once [centres [typ_model [list [segment c2 c2 bank 5e-12 $bank1_upper]]]]
        set twice [centres [typ_model [list [segment c2 c2 bank 10e-12 $bank1_upper]]]]
        set lower 1
        set ratios 1
        foreach base $none one $once two $twice {
            if {$one >= $base - 0.05} {
                set lower 0
            }
            set ratio [expr {($two - $base)/($one - $base)}]
            if {$ratio < 1.8 || $ratio > 2.3} {
                set ratios 0
            }
        }
        list $lower $ratios
    } -result {1 1}

    test route-1.4 {longer segments to the far taps of the upper buses move code 15 further down than code 0} -body {
        set short [centres [typ_model [ladders {5e-12 5e-12 5e-12 5e-12 5e-12 5e-12} {5e-12 5e-12 5e-12 5e-12 5e-12}]] {0 15}]
        set long [centres [typ_model [ladders {5e-12 5e-12 5e-12 5e-12 15e-12 15e-12} {5e-12 5e-12 5e-12 5e-12 5e-12}]] {0 15}]
        lassign [lmap before $short after $long {expr {$after - $before}}] shift0 shift15
        list [expr {$shift0 < 0.0}] [expr {$shift15 < 1.3*$shift0}]
    } -result {1 1}

    test route-1.5 {lines on the stages' nets and a line to R1 alone stay out of the network} -body {
        set plan [derive::route_plan [list [segment xstage2_e3 xstage2_e3 bypass 15e-12] \
                                          [segment c2 c2 r1 10e-12 {{rppd {w 0.5u l 2.62u} {c2 vtank1 vss} 0 1}}] \
                                          [segment c2 c2 bank 5e-12 $bank1_upper]]]
        list [lmap entry [dict get $plan outside] {dict get $entry to}] [lmap entry [dict get $plan network] {dict get $entry to}] \
            [dict size [dict get $plan nodes]]
    } -result {{bypass r1} bank 7}

    test route-1.6 {the route L on the filter's path at code 0 runs from each net's root to the fixed Cp} -body {
        set plan [dict get [typ_model [ladders {1e-12 2e-12 4e-12 8e-12 16e-12 32e-12} {3e-12 5e-12 7e-12 9e-12 11e-12}]] routes]
        lmap place {"bank1 cpf port" "bank1 cpf node" "bank2 cpf node"} {format %.1f [expr {[derive::route_path $plan $place]*1e12}]}
    } -result {3.0 35.0 35.0}

    # Closed forms of the reference, Section II.B and II.C

    test closed-1.1 {known resonance: lower root of eq. (19) within 1 % of 39.99 GHz} -body {
        set f [derive::passband_hz 120e-15 30.92e-15 200e-12 200e-12]
        list [expr {[relative_error $f 39.99e9] < 0.01}] [format %.2f [expr {$f/1e9}]]
    } -result {1 39.99}

    test closed-1.2 {known resonance: direct solve of the odd-mode zero within 1 % of 39.99 GHz and of eq. (19)} -body {
        set direct [odd_zero 120e-15 30.92e-15 200e-12 200e-12 20e9 60e9]
        set root_hz [derive::passband_hz 120e-15 30.92e-15 200e-12 200e-12]
        list [expr {[relative_error $direct 39.99e9] < 0.01}] [expr {[relative_error $direct $root_hz] < 1e-6}]
    } -result {1 1}

    test closed-1.3 {eq. (20) as printed gives 35.56 GHz, outside 1 % of the known resonance} -body {
        set f [printed_eq20 120e-15 30.92e-15 200e-12 200e-12]
        list [format %.2f [expr {$f/1e9}]] [expr {[relative_error $f 39.99e9] > 0.01}] \
            [expr {[relative_error [derive::passband_hz 120e-15 30.92e-15 200e-12 200e-12] $f] > 0.01}]
    } -result {35.56 1 1}

    test closed-1.4 {eq. (13) and its weak-coupling inverse agree} -body {
        set y0 [expr {1.0/330.0}]
        set cpa [derive::cpa_from_cp 8e-15 40e9 $y0]
        format %.4f [expr {[derive::cp_from_cpa $cpa 40e9 $y0]*1e15}]
    } -result 8.0000

    test closed-1.5 {eq. (13) peaks at Cp = Y0/w, so a larger Cpa is refused} -body {
        derive::cp_from_cpa 10e-15 40e9 [expr {1.0/330.0}]
    } -returnCodes error -match glob -result {eq. (13) cannot give Cpa = 10.00 fF}

    # Swapped C1 and C2

    test swap-1.1 {the zero of the exact network follows C2 only (C1 60 fF, C2 30 fF)} -body {
        set model [fifty_ohm_model 60e-15 30e-15 200e-12 200e-12 20e-15 3e-15 lossless]
        set null [null_ghz $model 50.0 80.0]
        list [format %.2f $null] [format %.2f [expr {[derive::zero_hz 30e-15 200e-12 200e-12]/1e9}]]
    } -result {64.97 64.97}

    test swap-1.2 {the zero of the exact network follows C2 only (C1 30 fF, C2 60 fF)} -body {
        set model [fifty_ohm_model 30e-15 60e-15 200e-12 200e-12 20e-15 3e-15 lossless]
        set null [null_ghz $model 35.0 60.0]
        list [format %.2f $null] [format %.2f [expr {[derive::zero_hz 60e-15 200e-12 200e-12]/1e9}]]
    } -result {45.94 45.94}

    test swap-1.3 {passband root with C1 60 fF, C2 30 fF: 49.73 GHz, as the direct solve} -body {
        set root_hz [derive::passband_hz 60e-15 30e-15 200e-12 200e-12]
        set direct [odd_zero 60e-15 30e-15 200e-12 200e-12 20e9 64e9]
        list [format %.2f [expr {$root_hz/1e9}]] [expr {[relative_error $root_hz $direct] < 1e-6}]
    } -result {49.73 1}

    test swap-1.4 {passband root with C1 30 fF, C2 60 fF: 43.02 GHz, as the direct solve} -body {
        set root_hz [derive::passband_hz 30e-15 60e-15 200e-12 200e-12]
        set direct [odd_zero 30e-15 60e-15 200e-12 200e-12 20e9 45e9]
        list [format %.2f [expr {$root_hz/1e9}]] [expr {[relative_error $root_hz $direct] < 1e-6}]
    } -result {43.02 1}

    # Inputs

    test input-1.1 {a design file without C1 fails and names it} -body {
        derive::load_design [scratch [committed_design_without c1]]
    } -returnCodes error -match glob -result {*missing parameter c1}

    test input-1.2 {derive.tcl exits non-zero on a design file without C1 and names it} -body {
        set design [scratch [committed_design_without c1]]
        set code [catch {exec [info nameofexecutable] [file join $project_root scripts derive.tcl] \
                             --design $design --out [scratch ""]} message]
        list $code [string match {*missing parameter c1*} $message]
    } -result {1 1}

    test input-1.3 {a port table with a garbled number fails} -body {
        derive::read_ports [scratch "30 0.02 0 0.02 0 0.02 0 2 0\n50 0.02 O 0.02 0 0.02 0 2 0\n"]
    } -returnCodes error -match glob -result {*line 2: "O" is not a number}

    test input-1.4 {a port table with a missing column fails} -body {
        derive::read_ports [scratch "30 0.02 0 0.02 0 0.02 0 2\n"]
    } -returnCodes error -match glob -result {*line 1: expected 9 columns}

    test input-1.5 {a missing port table fails} -body {
        derive::read_ports [file join $cases no_such_table.txt]
    } -returnCodes error -match glob -result {port table *no_such_table.txt is not readable}

    test input-1.6 {a switch table without on_cy_3 fails and names it} -body {
        set text [read_text [file join $cases switch_typ.txt]]
        derive::read_switch [scratch [regsub -line {^on_cy_3 .*$} $text ""]]
    } -returnCodes error -match glob -result {*missing entry on_cy_3}

    test input-1.9 {a corner without its detector-on port table fails and names it} -body {
        set text [read_text [file join $cases design.tcl]]
        derive::load_design [scratch [regsub {ports_on ports_slow_hot_on.txt } $text ""]]
    } -returnCodes error -match glob -result {*corner slow_hot has no ports_on}

    test input-1.11 {unit scales whose bit 0 is not 1.0 fail} -body {
        derive::load_design [scratch "[read_text [file join $cases design.tcl]]\nset unit_scales {0.9 0.88 0.88 0.85}\n"]
    } -returnCodes error -match glob -result {design parameter unit_scales must hold four scales, the first 1.0*}

    test input-1.12 {a wire load table without the coupling across the bank fails and names it} -body {
        derive::read_wires [scratch [regsub -line {^ap .*$} [read_text [file join $cases wire_loads.txt]] ""]]
    } -returnCodes error -match glob -result {*missing net ap}

    test input-1.13 {a garbled wire load fails} -body {
        derive::read_wires [scratch [regsub -line {^xy3 .*$} [read_text [file join $cases wire_loads.txt]] "xy3 10,2"]]
    } -returnCodes error -match glob -result {*xy3 must be zero or a positive number of fF}

    test input-1.14 {a design file without a route table fails and names it} -body {
        derive::load_design [scratch [committed_design_without routes]]
    } -returnCodes error -match glob -result {*missing parameter routes}

    test input-1.15 {a missing route table fails} -body {
        derive::read_routes [file join $cases no_such_routes.txt]
    } -returnCodes error -match glob -result {route table *no_such_routes.txt is not readable}

    # A route table line on metal6 at the kit's height
    proc route_line {net from to matches} {
        list $net $from $to metal6 10 2.0 [bitra::routes::plane_height metal6] $matches
    }

    test input-1.16 {a garbled route table line fails and names its line} -body {
        derive::read_routes [scratch "# garbled length\n[route_line c2 c2 feed {}]\nc2 feed cpf metal6 1O 2.0 4.9 {}\n"]
    } -returnCodes error -match regexp -result {line 3\M}

    test input-1.17 {a device group that the filter does not hold fails and names its line} -body {
        derive::read_routes [scratch "[route_line c2 c2 tap {{cap_cmim {w 2u l 2u} {c2 vss} 0 1}}]\n"]
    } -returnCodes error -match glob -result {route table * line 1: the filter holds no cap_cmim on c2 and vss}

    test input-1.18 {a group moved with the wrong count fails and names its line} -body {
        derive::read_routes [scratch "# bit 3 has eight upper units\n[route_line c2 c2 tap {{cap_cmim {w 2.43u l 2.43u} {c2 xfilter_xbank1_x3} 0 4}}]\n"]
    } -returnCodes error -match glob -result {route table * line 2: the filter holds 8 cap_cmim on c2 and xfilter_xbank1_x3, not 4}

    test input-1.10 {a garbled extraction allowance fails} -body {
        derive::load_design [scratch "[read_text [file join $cases design.tcl]]\nset extraction_ghz 0.6GHz\n"]
    } -returnCodes error -match glob -result {design parameter extraction_ghz must be zero or a positive number*}

    test input-1.19 {a garbled extraction slope fails} -body {
        derive::load_design [scratch "[read_text [file join $cases design.tcl]]\nset extraction_slope_ghz 0.02/code\n"]
    } -returnCodes error -match glob -result {design parameter extraction_slope_ghz must be a number*}

    test input-1.20 {a negative self-resonance shift fails} -body {
        derive::load_design [scratch "[read_text [file join $cases design.tcl]]\nset srf_shift_ghz -0.2\n"]
    } -returnCodes error -match glob -result {design parameter srf_shift_ghz must be zero or a positive number*}

    test input-1.7 {a port table that stops short of 50 GHz fails} -body {
        set design [dict create zero_ghz 64 target_ghz 40 mid_ghz 40 c2 40e-15 l_ratio 1 c1 10e-15 w0 rule \
            branch_q_min 10 rh 20e3 c_wire 4e-15 inductor_q 15 inductor_q_ghz 40 \
            ports [scratch "20 0.02 0 0.02 0 0.02 0 2 0\n45 0.02 0 0.02 0 0.02 0 2 0\n"] \
            switch [file join $cases switch_typ.txt]]
        derive::base_model $design
    } -returnCodes error -match glob -result {*must cover 30.0 to 50.0 GHz}

    test input-1.8 {a fixed switch width below the branch Q rule fails} -body {
        set design [derive::load_design [file join $cases design.tcl]]
        dict set design w0 1e-6
        derive::with_bank [derive::base_model $design] 50e-15 3e-15
    } -returnCodes error -match glob -result {switch unit width 1.00 um gives a branch Q below 10*}

    # Tester rule

    test rule-1.1 {the pick follows the gain, in both orders of the codes} -body {
        set rising {{0 41.0 -3.0} {1 40.5 -2.0} {2 40.0 -2.5} {3 39.5 -2.8}}
        set falling {{0 39.5 -2.8} {1 40.0 -2.5} {2 40.5 -2.0} {3 41.0 -3.0}}
        list [lrange [derive::pick_check $rising 40.0] 0 1] [lrange [derive::pick_check $falling 40.0] 0 1]
    } -result {{1 2} {2 1}}

    test rule-1.2 {a centred pick inside codes 2 to 13 passes} -body {
        set rows {}
        for {set code 0} {$code < 16} {incr code} {
            lappend rows [list $code [expr {43.0 - 0.4*$code}] [expr {-abs($code - 7.5)}]]
        }
        lassign [derive::pick_check $rows 40.0] picked nearest centre problems
        list $picked $nearest [format %.2f $centre] $problems
    } -result {7 7 40.20 {}}

    # Synthetic corner rows: centres falling by step GHz a code from start, the
    # gain at 40 GHz peaking at the code given
    proc rows {start step peak {slope 0.1}} {
        set rows {}
        for {set code 0} {$code < 16} {incr code} {
            lappend rows [list $code [expr {$start - $step*$code}] [expr {-$slope*abs($code - $peak)}]]
        }
        return $rows
    }

    proc corner_result {args} {
        set result [dict create target 40.0 extraction_ghz 0.6]
        foreach {corner rows} $args {
            dict set result $corner [derive::corner_entry $rows 40.0 0.6 0.05]
        }
        return $result
    }

    test rule-1.3 {a step above 0.5 GHz is rejected and named} -body {
        set steep [rows 42.5 0.32 7]
        lset steep 8 1 [expr {[lindex $steep 7 1] - 0.6}]
        for {set code 9} {$code < 16} {incr code} {
            lset steep $code 1 [expr {[lindex $steep $code 1] - 0.28}]
        }
        set problems [derive::rule_problems [corner_result typ $steep]]
        lsearch -inline -glob $problems {typ: a trim step of 0.60 GHz exceeds 0.5 GHz}
    } -result {typ: a trim step of 0.60 GHz exceeds 0.5 GHz}

    test rule-1.4 {a neighbour within the minimum lead must pass too, below the pick} -body {
        set close [rows 43.5 0.5 7]
        lset close 6 2 [expr {[lindex $close 7 2] - 0.02}]
        lassign [derive::pick_check $close 40.0 0.05] picked nearest centre problems
        list $picked $problems
    } -result {7 {{code 6, which may swap with the pick, is centred more than 0.45 GHz from 40.0 GHz}}}

    test rule-1.5 {a neighbour within the minimum lead must pass too, above the pick} -body {
        set close [rows 43.5 0.5 7]
        lset close 8 2 [expr {[lindex $close 7 2] - 0.02}]
        lassign [derive::pick_check $close 40.0 0.05] picked nearest centre problems
        list $picked $problems
    } -result {7 {{code 8, which may swap with the pick, is centred more than 0.45 GHz from 40.0 GHz}}}

    test rule-1.6 {a lead above the minimum makes no candidate of the neighbour} -body {
        set clear [rows 43.5 0.5 7]
        lset clear 6 2 [expr {[lindex $clear 7 2] - 0.08}]
        lindex [derive::pick_check $clear 40.0 0.05] 3
    } -result {}

    test rule-1.7 {a swap candidate at code 1 lies outside codes 2 to 13} -body {
        set low [rows 40.64 0.32 2]
        lset low 1 2 [expr {[lindex $low 2 2] - 0.01}]
        lindex [derive::pick_check $low 40.0 0.05] 3
    } -result {{code 1, which may swap with the pick, lies outside codes 2 to 13}}

    test rule-1.8 {a pick that the extraction allowance moves below code 2 is rejected} -body {
        set problems [derive::rule_problems [corner_result slow_hot [rows 40.64 0.32 2]]]
        lsearch -inline -glob $problems {slow_hot: the extracted pick*}
    } -result {slow_hot: the extracted pick, near code 0.1, lies outside codes 2 to 13}

    test rule-1.9 {codes that span less than the corners need are rejected} -body {
        set problems [derive::rule_problems [corner_result typ [rows 41.6 0.2 8] fast_cold [rows 43.8 0.2 15]]]
        lsearch -all -inline -glob $problems {*span*}
    } -result {{typ: the codes span 3.00 GHz, short of the 3.50 GHz that a 2.20 GHz mid-code spread and the allowance need} {fast_cold: the codes span 3.00 GHz, short of the 3.50 GHz that a 2.20 GHz mid-code spread and the allowance need}}

    test rule-1.10 {spare codes crowded at the top end are rejected} -body {
        set problems [derive::rule_problems [corner_result typ [rows 43.5 0.34 9.5] fast_cold [rows 44.4 0.34 13]]]
        lsearch -inline -glob $problems {the spare codes*}
    } -result {the spare codes are unbalanced by 8.24 codes (lowest pick 8.53, highest pick 14.71)}

    test window-1 {the extracted core lies the offset plus its slope a code above the model} -body {
        set model [dict create extraction_offset_ghz 0.1 extraction_slope_ghz 0.02]
        lmap code {0 5 15} {format %.3f [derive::extraction_shift $model $code]}
    } -result {0.100 0.200 0.400}

    # Centres falling 0.28 GHz a code from 43.1 GHz cross 40.1 GHz (the target
    # plus 0.1 GHz of allowance) at 3.0/0.28 = 10.714 and 39.9 GHz at
    # 3.2/0.28 = 11.429. With a 0.14 GHz self-resonance shift the low end
    # moves to 40.24 GHz, 2.86/0.28 = 10.214, and the high end stays.
    test window-2 {the self-resonance shift widens the window towards the lower codes only} -body {
        set plain [derive::corner_entry [rows 43.1 0.28 10] 40.0 0.1 0.05]
        set shifted [derive::corner_entry [rows 43.1 0.28 10] 40.0 0.1 0.05 0.14]
        list {*}[lmap code [dict get $plain extracted] {format %.3f $code}] \
            {*}[lmap code [dict get $shifted extracted] {format %.3f $code}]
    } -result {10.714 11.429 10.214 11.429}

    # 1.25 (2.2 + 0.2 + 0.4/2) GHz
    test window-3 {the span the codes need counts half the self-resonance shift beside the allowance} -body {
        set result [dict create target 40.0 extraction_ghz 0.2 srf_shift_ghz 0.4 \
            typ [derive::corner_entry [rows 41.6 0.2 8] 40.0 0.2 0.05] \
            fast_cold [derive::corner_entry [rows 43.8 0.2 15] 40.0 0.2 0.05]]
        lmap value [derive::span_needed $result] {format %.3f $value}
    } -result {2.200 3.250}

    # Finding 1 of the design review: the 50 ohm filter whose pick runs to the end code

    variable review_model [fifty_ohm_model 47.2e-15 40e-15 247e-12 62e-12 19.7e-15 [expr {(71.1e-15 - 19.7e-15)/15.0}]]
    variable review_rows [derive::sweep $review_model 1.0]

    test review-1.1 {the end-code design spans 43.0 to 37.0 GHz within 0.3 GHz} -body {
        list [expr {abs([lindex $review_rows 0 1] - 43.0) <= 0.3}] [expr {abs([lindex $review_rows 15 1] - 37.0) <= 0.3}]
    } -result {1 1}

    test review-1.2 {S21 at 40 GHz rises with Cp at every step, -11.7 to -2.8 dB within 0.3 dB} -body {
        set rising 1
        for {set code 1} {$code < 16} {incr code} {
            if {[lindex $review_rows $code 2] <= [lindex $review_rows $code-1 2]} {
                set rising 0
            }
        }
        list $rising [expr {abs([lindex $review_rows 0 2] + 11.7) <= 0.3}] [expr {abs([lindex $review_rows 15 2] + 2.8) <= 0.3}]
    } -result {1 1 1}

    test review-1.3 {the tester rule rejects it, naming the corner, both codes and the centre} -body {
        set result [dict create target 40.0 extraction_ghz 0.0 typ [derive::corner_entry $review_rows 40.0 0.0 0.0]]
        set problems [derive::rule_problems $result]
        set named [regexp {^typ: the picked code is not the code centred nearest 40.0 GHz \(picked code 15, nearest code (\d+), picked centre ([0-9.]+) GHz\)$} \
                       [lindex $problems 0] -> nearest centre]
        list $named [expr {$nearest != 15}] \
            [expr {$centre eq [format %.2f [lindex $review_rows 15 1]]}] \
            [string match {typ: the picked code lies outside codes 2 to 13 *} [lindex $problems 1]] \
            [string match {typ: the picked code is centred more than 0.45 GHz from 40.0 GHz *} [lindex $problems 2]]
    } -result {1 1 1 1 1}

    test review-1.4 {derive.tcl sizes the review design on 50 ohm ports, rejects it and writes nothing} -body {
        set design [scratch [join [list \
            "set zero_ghz 64" "set target_ghz 40" "set mid_ghz 40" "set c2 40e-15" "set l_ratio 3.984" "set c1 47.2e-15" \
            "set w0 1e-6" "set branch_q_min 10" "set rh 1e15" [list set wire_loads [file join $cases wire_loads_none.txt]] \
            [list set routes [file join $cases routes_none.txt]] "set inductor_q 15" "set inductor_q_ghz 40" \
            "set unit_scales {1.0 1.0 1.0 1.0}" "set extraction_ghz 0.0" "set min_lead_db 0.0" \
            [list set corners [list typ [list cap 1.0 res 1.0 ports_off [file join $cases ports_50ohm.txt] \
                ports_on [file join $cases ports_50ohm.txt] switch [file join $cases switch_ideal.txt]]]]] \n]]
        set out [scratch ""]
        set code [catch {exec [info nameofexecutable] [file join $project_root scripts derive.tcl] \
                             --design $design --out $out} message]
        list $code [string match {*design rejected:*typ: the picked code is not the code centred nearest 40 GHz (picked code 15, nearest code *, picked centre * GHz)*} $message] \
            [file size $out]
    } -result {1 1 0}

    # Generated values

    test generate-1.1 {derive.tcl regenerates circuits/filter_values.spice unchanged} -body {
        set out [scratch ""]
        exec [info nameofexecutable] [file join $project_root scripts derive.tcl] --out $out
        string equal [read_text $out] [read_text [file join $project_root circuits filter_values.spice]]
    } -result 1

    test generate-1.2 {the written cap_cmim values follow from their rounded sides} -body {
        set text [read_text [file join $project_root circuits filter_values.spice]]
        set worst 0.0
        foreach name {c1 c2 cpf cu cu1 cu2 cu3} {
            if {![regexp "\\.param bitra_$name=(\\S+)" $text -> value]
                || ![regexp "\\.param bitra_${name}_w=(\\S+)" $text -> side]} {
                error "bitra_$name or its side is missing"
            }
            set side_um [expr {$side*1e6}]
            set worst [expr {max($worst, abs($value - (1.5e-15*$side_um*$side_um + 0.16e-15*$side_um))/$value)}]
        }
        expr {$worst < 1e-6}
    } -result 1

    test generate-1.3 {every bank branch of the written values meets Q 10 at 40 GHz with ron at 1.08 V} -body {
        set text [read_text [file join $project_root circuits filter_values.spice]]
        set switch [derive::read_switch [file join $cases switch_typ.txt]]
        if {![regexp {\.param bitra_w0=(\S+)} $text -> w0] || ![regexp {\.param bitra_cu=(\S+)} $text -> cu]} {
            error "bitra_w0 or bitra_cu is missing"
        }
        # the two unit groups of a branch are in series
        set q [expr {$w0*1e6*[dict get $switch on108_gt_0]/(2.0*$pi*40e9*$cu/2.0)}]
        list [expr {$q >= 10.0}] [expr {$q < 10.1}]
    } -result {1 1}

    test cmim-1.1 {cap_cmim values at the two sizes measured on the kit: 151.6 fF and 6.32 fF} -body {
        list [format %.2f [expr {[derive::cmim_value 10.0]*1e15}]] [format %.3f [expr {[derive::cmim_value 2.0]*1e15}]] \
            [derive::cmim_round [derive::cmim_exact_side 151.6e-15]]
    } -result {151.60 6.320 10.00}

    test cmim-1.2 {a cap_cmim below the kit minimum side of 1.15 um is refused} -body {
        derive::cmim_round [derive::cmim_exact_side 1.5e-15]
    } -returnCodes error -match glob -result {a cap_cmim of 0.95 um is below the kit minimum*}

    foreach path $scratch_files {
        file delete $path
    }
    cleanupTests
}
