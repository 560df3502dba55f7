# Tests of lib/bitra/filter_network.tcl

package require tcltest 2.5

namespace eval ::bitra_filter_network_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    lappend ::auto_path [file join $root lib]
    package require bitra::network
    package require bitra::routes
    package require bitra::filter_forms
    package require bitra::filter_network
    variable cases [file join $root tests cases derive]
    variable pi [expr {acos(-1.0)}]

    # A model as chain_gain reads it, on tables of tests/cases/derive, without
    # routes and with the inductors' Q = 15 loss at 40 GHz. An empty wire
    # table puts no wiring on the nets.
    proc model {ports switch wires args} {
        variable cases
        set model [dict create target_ghz 40 rh 1e15 unit_scales {1.0 1.0 1.0 1.0} w0_um 1.0 \
            ports [bitra::filter_network::read_ports [file join $cases $ports]] \
            switch [bitra::filter_network::read_switch [file join $cases $switch]] \
            wires [expr {$wires eq "" ? [bitra::filter_network::no_wires]
                         : [bitra::filter_network::read_wires [file join $cases $wires]]}] \
            routes [bitra::filter_network::route_plan {}] {*}$args]
        foreach name {l1 l2} {
            dict set model r_$name [bitra::filter_network::inductor_r [dict get $model $name] 15 40e9]
        }
        return $model
    }

    # Exact network between 50 ohm ports (chain gain = S21) with ideal
    # switches; the inductors keep their Q = 15 loss unless told lossless.
    # step is the capacitance one unit adds when its switch closes, so each
    # side of a branch carries two of it.
    proc fifty_ohm_model {c1 c2 l1 l2 cpf step {inductors lossy}} {
        set model [model ports_50ohm.txt switch_ideal.txt "" c1 $c1 c2 $c2 l1 $l1 l2 $l2 cpf $cpf cu [expr {2.0*$step}]]
        if {$inductors eq "lossless"} {
            dict set model r_l1 0.0
            dict set model r_l2 0.0
        }
        return $model
    }

    # A filter sized without routes, at typ with the detector off and the
    # wiring and rh of one earlier design, on a route plan of the entries
    # given. Its tables are kept apart in tests/cases/filter_network, so that
    # a new sizing does not move these tests.
    proc typ_model {entries} {
        variable typ_base
        if {![info exists typ_base]} {
            set frozen [file join .. filter_network]
            set typ_base [model $frozen/ports_typ_off.txt $frozen/switch_typ.txt $frozen/wire_loads.txt rh 10e3 \
                c1 2.204e-15 c2 65.006e-15 l1 117.10e-12 l2 73.185e-12 cpf 34.604e-15 cu 10.877e-15 \
                unit_scales {1.0 0.8777 0.8777 0.8501} w0_um 9.48]
        }
        dict set typ_base routes [bitra::filter_network::route_plan $entries]
        return $typ_base
    }

    proc centres {model {codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}}} {
        lmap code $codes {bitra::filter_network::centre $model $code 1.0}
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
        lassign [bitra::filter_network::port_values [dict get $model ports] $f] ya yb gm1 g2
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
        lassign [bitra::filter_network::bank $model $code $scale $w] fixed branches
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
            if {[bitra::filter_network::gain_db $model 0 1.0 $x1] < [bitra::filter_network::gain_db $model 0 1.0 $x2]} {
                set b $x2
            } else {
                set a $x1
            }
        }
        expr {($a + $b)/2.0}
    }

    # A route table line on metal6 at the kit's height
    proc route_line {net from to matches} {
        list $net $from $to metal6 10 2.0 [bitra::routes::plane_height metal6] $matches
    }

    # Tables

    test input-1.3 {a port table with a garbled number fails} -body {
        bitra::filter_network::read_ports [makeFile "30 0.02 0 0.02 0 0.02 0 2 0\n50 0.02 O 0.02 0 0.02 0 2 0\n" garbled_ports.txt]
    } -returnCodes error -match glob -result {*line 2: "O" is not a number}

    test input-1.4 {a port table with a missing column fails} -body {
        bitra::filter_network::read_ports [makeFile "30 0.02 0 0.02 0 0.02 0 2\n" short_ports.txt]
    } -returnCodes error -match glob -result {*line 1: expected 9 columns}

    test input-1.5 {a missing port table fails} -body {
        bitra::filter_network::read_ports [file join $cases no_such_table.txt]
    } -returnCodes error -match glob -result {port table *no_such_table.txt is not readable}

    test input-1.6 {a switch table without on_cy_3 fails and names it} -body {
        set text [viewFile [file join $cases switch_typ.txt]]
        bitra::filter_network::read_switch [makeFile [regsub -line {^on_cy_3 .*$} $text ""] partial_switch.txt]
    } -returnCodes error -match glob -result {*missing entry on_cy_3}

    test input-1.12 {a wire load table without the coupling across the bank fails and names it} -body {
        bitra::filter_network::read_wires [makeFile [regsub -line {^ap .*$} [viewFile [file join $cases wire_loads.txt]] ""] partial_wires.txt]
    } -returnCodes error -match glob -result {*missing net ap}

    test input-1.13 {a garbled wire load fails} -body {
        bitra::filter_network::read_wires [makeFile [regsub -line {^xy3 .*$} [viewFile [file join $cases wire_loads.txt]] "xy3 10,2"] garbled_wires.txt]
    } -returnCodes error -match glob -result {*xy3 must be zero or a positive number of fF}

    test input-1.15 {a missing route table fails} -body {
        bitra::filter_network::read_routes [file join $cases no_such_routes.txt]
    } -returnCodes error -match glob -result {route table *no_such_routes.txt is not readable}

    test input-1.16 {a garbled route table line fails and names its line} -body {
        bitra::filter_network::read_routes [makeFile "# garbled length\n[route_line c2 c2 feed {}]\nc2 feed cpf metal6 1O 2.0 4.9 {}\n" garbled_routes.txt]
    } -returnCodes error -match regexp -result {line 3\M}

    test input-1.17 {a device group that the filter does not hold fails and names its line} -body {
        bitra::filter_network::read_routes [makeFile "[route_line c2 c2 tap {{cap_cmim {w 2u l 2u} {c2 vss} 0 1}}]\n" stray_routes.txt]
    } -returnCodes error -match glob -result {route table * line 1: the filter holds no cap_cmim on c2 and vss}

    test input-1.18 {a group moved with the wrong count fails and names its line} -body {
        bitra::filter_network::read_routes [makeFile "# bit 3 has eight upper units\n[route_line c2 c2 tap {{cap_cmim {w 2.43u l 2.43u} {c2 xfilter_xbank1_x3} 0 4}}]\n" miscounted_routes.txt]
    } -returnCodes error -match glob -result {route table * line 2: the filter holds 8 cap_cmim on c2 and xfilter_xbank1_x3, not 4}

    # Rows at 30, 40 and 50 GHz that do not lie on one line, so the wrong
    # pair of rows shows at 35 and 45 GHz
    variable bent_ports [makeFile [join {
        "# freq_ghz ya_re ya_im yb_re yb_im gm1_re gm1_im g2_re g2_im"
        "30 0.02 0.00 0.02 0.00 0.02 0.00 2.0 0.0"
        "40 0.03 0.01 0.04 0.02 0.05 0.06 3.0 1.0"
        "50 0.05 0.03 0.04 0.00 0.01 0.02 5.0 -1.0"
    } \n] bent_ports.txt]

    test filter-table-1 {port values are linear between the two rows around f, and exact on a row} -body {
        set ports [bitra::filter_network::read_ports $bent_ports]
        lmap f {35.0 45.0 50.0} {
            join [lmap value [bitra::filter_network::port_values $ports $f] {format "%.3f %.3f" {*}$value}] ", "
        }
    } -result {{0.025 0.005, 0.030 0.010, 0.035 0.030, 2.500 0.500} {0.040 0.020, 0.040 0.010, 0.030 0.040, 4.000 0.000} {0.050 0.030, 0.040 0.000, 0.010 0.020, 5.000 -1.000}}

    test filter-table-2 {a frequency beside the port table fails on either side} -body {
        set ports [bitra::filter_network::read_ports $bent_ports]
        lmap f {29.9 50.1} {
            catch {bitra::filter_network::interpolate $ports $f} message
            string match "port table *bent_ports.txt does not cover $f GHz" $message
        }
    } -result {1 1}

    test filter-table-3 {a port table whose frequencies do not ascend fails and names the line} -body {
        lmap text {"30 0.02 0 0.02 0 0.02 0 2 0\n50 0.02 0 0.02 0 0.02 0 2 0\n40 0.02 0 0.02 0 0.02 0 2 0\n"
                   "30 0.02 0 0.02 0 0.02 0 2 0\n30 0.02 0 0.02 0 0.02 0 2 0\n"} {
            catch {bitra::filter_network::read_ports [makeFile $text unordered_ports.txt]} message
            regsub {^.*unordered_ports.txt } $message ""
        }
    } -result {{line 3: frequencies must ascend} {line 2: frequencies must ascend}}

    test filter-table-4 {a port table of one frequency fails} -body {
        bitra::filter_network::read_ports [makeFile "40 0.02 0 0.02 0 0.02 0 2 0\n" single_ports.txt]
    } -returnCodes error -match glob -result {port table *single_ports.txt needs at least two frequencies}

    test filter-table-5 {a table of comments alone fails} -body {
        bitra::filter_network::read_switch [makeFile "# no entries\n\n" empty_switch.txt]
    } -returnCodes error -match glob -result {switch table *empty_switch.txt holds no data}

    test filter-switch-1 {an unknown, a negative and a dead switch entry fail and are named} -body {
        set text [viewFile [file join $cases switch_typ.txt]]
        lmap edit {{{^off_gt_0 .*$} {off_gt_4 0.0}} {{^off_cx_2 .*$} {off_cx_2 -1e-17}} {{^on_gt_1 .*$} {on_gt_1 0.0}}} {
            catch {bitra::filter_network::read_switch [makeFile [regsub -line [lindex $edit 0] $text [lindex $edit 1]] edited_switch.txt]} message
            regsub {^.*edited_switch.txt:? } $message ""
        }
    } -result {{line 3: unknown entry off_gt_4} {line 42: off_cx_2 must not be negative} {on-conductance of bit 1 must be above zero}}

    # Every net of the committed table at 0 fF but c2
    test filter-wires-1 {wire loads are read in fF and given in F} -body {
        set text [regsub -all -line {^(\w+) \S+$} [viewFile [file join $cases wire_loads.txt]] {\1 0}]
        set wires [bitra::filter_network::read_wires [makeFile [regsub -line {^c2 0$} $text "c2 12.5"] scaled_wires.txt]]
        list [dict get $wires c2] [dict get $wires ap] [dict size $wires]
    } -result {1.25e-14 0.0 27}

    test filter-wires-2 {a wire load on a net the filter does not have fails and names it} -body {
        bitra::filter_network::read_wires [makeFile "[viewFile [file join $cases wire_loads.txt]]\nvtank1 3.0\n" extra_wires.txt]
    } -returnCodes error -match glob -result {*line 31: unknown net vtank1}

    # Exact network

    # 2 pi 40 GHz 100 pH/15
    test filter-inductor-1 {the series R of an inductor follows its L over its Q at the rated frequency} -body {
        lmap l {100e-12 200e-12} {format %.4f [bitra::filter_network::inductor_r $l 15 40e9]}
    } -result {1.6755 3.3510}

    # The Cp of both banks a short, C1 and C2 nothing: L1 alone between the
    # ports, so S21 = 100/(100 + R + j w L1)
    test filter-gain-1 {S21 of L1 alone between 50 ohm ports, -1.208 dB at 40 GHz, within 0.002 dB at 30 to 50 GHz} -body {
        set model [fifty_ohm_model 1e-21 1e-21 200e-12 200e-12 1e-9 1e-21]
        set r [dict get $model r_l1]
        set worst 0.0
        foreach f {30.0 40.0 50.0} {
            set x [expr {2.0*$pi*$f*1e9*200e-12}]
            set expected [expr {20.0*log10(100.0/hypot(100.0 + $r, $x))}]
            set worst [expr {max($worst, abs([bitra::filter_network::gain_db $model 0 1.0 $f] - $expected))}]
        }
        list [format %.3f [bitra::filter_network::gain_db $model 0 1.0 40.0]] [expr {$worst < 0.002}]
    } -result {-1.208 1}

    test filter-sweep-1 {the sweep gives every code in order, its centre falling with the code and its gain at 40 GHz} -body {
        set model [typ_model {}]
        set rows [bitra::filter_network::sweep $model 1.0]
        set falling 1
        for {set code 1} {$code < 16} {incr code} {
            if {[lindex $rows $code 1] >= [lindex $rows $code-1 1]} {
                set falling 0
            }
        }
        list [lmap row $rows {lindex $row 0}] $falling \
            [expr {[lindex $rows 11 2] == [bitra::filter_network::gain_db $model 11 1.0 40]}]
    } -result {{0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} 1 1}

    # Generated solver

    # Nodes c2 0, b 1 and an inner node 2 between them with a shunt to vss
    test filter-solver-1 {the generated solve of a three-node network gives the nodal solve's Vb, and is generated once} -body {
        set links {{0 0 ""} {1 1 ""} {2 0 2} {3 2 1} {4 2 ""}}
        set solve [bitra::filter_network::solver 3 $links]
        set vb [$solve {0.02 0.0 0.01 0.003 0.0 0.012 0.03 0.001 0.002 0.004}]
        set m [bitra::network::matrix 3]
        bitra::network::stamp m 1 0 {0.02 0.0}
        bitra::network::stamp m 2 0 {0.01 0.003}
        bitra::network::stamp m 1 3 {0.0 0.012}
        bitra::network::stamp m 3 2 {0.03 0.001}
        bitra::network::stamp m 3 0 {0.002 0.004}
        set rhs [lrepeat 3 {0.0 0.0}]
        bitra::network::inject rhs 1 {1.0 0.0}
        set expected [lindex [bitra::network::solve $m $rhs] 1]
        list [expr {[bitra::network::magnitude [bitra::network::sub $vb $expected]] < 1e-12*[bitra::network::magnitude $expected]}] \
            [string equal $solve [bitra::filter_network::solver 3 $links]]
    } -result {1 1}

    test filter-solver-2 {a node with nothing on it fails} -body {
        bitra::filter_network::solver 3 {{0 0 ""} {1 1 ""} {2 0 1}}
    } -returnCodes error -result {the filter network has a node with nothing on it}

    test filter-solver-3 {without a path from c2 to b, Vb is zero} -body {
        [bitra::filter_network::solver 2 {{0 0 ""} {1 1 ""}}] {0.02 0.0 0.02 0.0}
    } -result {0.0 0.0}

    test bank-scale-1 {each bit's switch scale multiplies its switch width in the branch} -body {
        set base [model ports_50ohm.txt switch_typ.txt "" l1 100e-12 l2 60e-12 cpf 20e-15 cu 10e-15 w0_um 2.0]
        set wider [dict replace $base w0_um 1.0 switch_scales {2.0 2.0 2.0 2.0}]
        set w [expr {2.0*$pi*40e9}]
        set worst 0.0
        foreach code {0 5 10 15} {
            lassign [bitra::filter_network::bank $base $code 1.0 $w] - first
            lassign [bitra::filter_network::bank $wider $code 1.0 $w] - second
            foreach one [concat {*}[concat {*}$first]] other [concat {*}[concat {*}$second]] {
                set worst [expr {max($worst, abs($one - $other)/max(abs($one), 1e-12))}]
            }
        }
        expr {$worst < 1e-9}
    } -result 1

    test bank-scale-2 {a scale on bit 3 alone moves bit 3's branch and leaves the others} -body {
        set base [model ports_50ohm.txt switch_typ.txt "" l1 100e-12 l2 60e-12 cpf 20e-15 cu 10e-15 w0_um 1.0]
        set scaled [dict replace $base switch_scales {1.0 1.0 1.0 2.0}]
        set doubled [dict replace $base w0_um 2.0]
        set w [expr {2.0*$pi*40e9}]
        lassign [bitra::filter_network::bank $base 15 1.0 $w] - plain
        lassign [bitra::filter_network::bank $scaled 15 1.0 $w] - one
        lassign [bitra::filter_network::bank $doubled 15 1.0 $w] - both
        list [expr {[lrange $one 0 2] eq [lrange $plain 0 2]}] [expr {[lindex $one 3] eq [lindex $both 3]}] \
            [expr {[lindex $one 3] ne [lindex $plain 3]}]
    } -result {1 1 1}

    test ladder-1 {each bit's ladder path counts the R beyond the node that all four branches share, on both buses} -body {
        set plan [bitra::filter_network::route_plan [ladders {1e-12 1e-12 2e-12 3e-12 5e-12 7e-12} \
                                                         {11e-12 13e-12 17e-12 19e-12 23e-12}]]
        lmap bank {1 2} {
            lmap path [bitra::filter_network::ladder_paths $plan $bank] {
                lmap r $path {format %.3f $r}
            }
        }
    } -result {{{0.000 0.980} {0.060 0.600} {0.160 0.260} {0.300 0.000}} {{0.000 0.980} {0.060 0.600} {0.160 0.260} {0.300 0.000}}}

    test ladder-2 {the R back to a net's root sums every line on the way} -body {
        set plan [bitra::filter_network::route_plan [ladders {1e-12 1e-12 2e-12 3e-12 5e-12 7e-12} \
                                                         {11e-12 13e-12 17e-12 19e-12 23e-12}]]
        lmap place {"bank1 a3" "bank1 b0" "bank2 cpf node"} {
            format %.3f [bitra::filter_network::route_resistance $plan $place]
        }
    } -result {0.360 1.200 1.660}

    test network-1.6 {a bank's branches as pi sections match the nodal solve with every branch node kept} -body {
        set model [dict replace [typ_model {}] cpf 60e-15 cu 3.5e-15]
        set code 5
        set scale 1.1
        set w [expr {2.0*$pi*40e9}]
        lassign [bitra::filter_network::bank $model $code $scale $w] across branches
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

    # Swapped C1 and C2

    test swap-1.1 {the zero of the exact network follows C2 only (C1 60 fF, C2 30 fF)} -body {
        set model [fifty_ohm_model 60e-15 30e-15 200e-12 200e-12 20e-15 3e-15 lossless]
        set null [null_ghz $model 50.0 80.0]
        list [format %.2f $null] [format %.2f [expr {[bitra::filter_forms::zero_hz 30e-15 200e-12 200e-12]/1e9}]]
    } -result {64.97 64.97}

    test swap-1.2 {the zero of the exact network follows C2 only (C1 30 fF, C2 60 fF)} -body {
        set model [fifty_ohm_model 30e-15 60e-15 200e-12 200e-12 20e-15 3e-15 lossless]
        set null [null_ghz $model 35.0 60.0]
        list [format %.2f $null] [format %.2f [expr {[bitra::filter_forms::zero_hz 60e-15 200e-12 200e-12]/1e9}]]
    } -result {45.94 45.94}

    # Drawn resonator parts

    # Y21 of the resonator from a nodal solve with p2 shorted and every
    # other node kept: 1 A into p1, the current into the short from L1 and
    # from the second C2
    proc nodal_y21 {model f} {
        variable pi
        set w [expr {2.0*$pi*$f}]
        lassign [bitra::filter_network::part_terms $model] pins across
        set wires [dict get $model wires]
        set upper [bitra::network::add [bitra::network::inductor [dict get $model l1] $w [dict get $model r_l1]] \
            [list 0.0 [expr {$w*[dict get $across l1]}]]]
        set lower [bitra::network::add [bitra::network::inductor [dict get $model l2] $w [dict get $model r_l2]] \
            [list 0.0 [expr {$w*[dict get $across l2]}]]]
        set coupling [list 0.0 [expr {$w*[dict get $model c2]}]]
        set m [bitra::network::matrix 3]
        bitra::network::stamp m 1 0 $upper
        bitra::network::stamp m 1 2 $coupling
        bitra::network::stamp m 2 3 $lower
        bitra::network::stamp m 2 0 [list 0.0 [expr {$w*([dict get $pins m1] + [dict get $wires m1])}]]
        bitra::network::stamp m 3 0 [list 0.0 [expr {$w*([dict get $pins m2] + [dict get $wires m2])}]]
        bitra::network::stamp m 3 0 $coupling
        set rhs [list {1.0 0.0} {0.0 0.0} {0.0 0.0}]
        set v [bitra::network::solve $m $rhs]
        set short [bitra::network::add [bitra::network::mul $upper [lindex $v 0]] [bitra::network::mul $coupling [lindex $v 2]]]
        bitra::network::div [bitra::network::scale $short -1.0] [lindex $v 0]
    }

    proc with_parts {model l1 l2} {
        dict set model parts [dict create l1 $l1 l2 $l2]
        return $model
    }

    test parts-1.1 {without pins or loss the resonator's zero is eq. (6)'s, 64.97 GHz for C2 30 fF and 200 pH each} -body {
        set model [fifty_ohm_model 60e-15 30e-15 200e-12 200e-12 20e-15 3e-15 lossless]
        format %.3f [expr {[bitra::filter_network::resonator_zero $model 30e9 100e9]/1e9}]
    } -result [format %.3f [expr {[bitra::filter_forms::zero_hz 30e-15 200e-12 200e-12]/1e9}]]

    test parts-1.2 {Y21 of the resonator with lossy parts, unequal pins and wiring is the nodal solve's} -body {
        set model [model ports_50ohm.txt switch_ideal.txt wire_loads.txt c1 2e-15 c2 70e-15 l1 104e-12 l2 64e-12 cpf 20e-15 cu 10e-15]
        set model [with_parts $model {cp 12e-15 cn 9e-15 cx 0.9e-15} {cp 6e-15 cn 4e-15 cx 0.3e-15}]
        set worst 0.0
        foreach f {30e9 55e9 64e9 90e9} {
            set e [nodal_y21 $model $f]
            set y [bitra::filter_network::resonator_y21 $model $f]
            set worst [expr {max($worst, [bitra::network::magnitude [bitra::network::sub $e $y]]/[bitra::network::magnitude $e])}]
        }
        expr {$worst < 1e-9}
    } -result 1

    test parts-1.3 {a part's pin capacitance at p1 and m2 acts exactly as the same wiring there} -body {
        set bare [model ports_50ohm.txt switch_ideal.txt "" c1 2e-15 c2 70e-15 l1 104e-12 l2 64e-12 cpf 20e-15 cu 10e-15]
        set pinned [with_parts $bare {cp 7e-15 cn 0.0 cx 0.0} {cp 0.0 cn 3e-15 cx 0.0}]
        set wired $bare
        dict set wired wires p1 7e-15
        dict set wired wires m2 3e-15
        set worst 0.0
        foreach code {0 15} {
            foreach f {38.0 41.0 64.0} {
                set a [bitra::filter_network::gain_db $pinned $code 1.0 $f]
                set b [bitra::filter_network::gain_db $wired $code 1.0 $f]
                set c [bitra::filter_network::gain_db $bare $code 1.0 $f]
                set worst [expr {max($worst, abs($a - $b))}]
                if {abs($a - $c) < 1e-3} {
                    return "the pins changed nothing at code $code, $f GHz"
                }
            }
        }
        expr {$worst < 1e-9}
    } -result 1

    test parts-1.4 {pins at m1 and m2 raise the zero, twice the pin further, and the chain's null sits on it} -body {
        set bare [fifty_ohm_model 2e-15 70e-15 104e-12 64e-12 20e-15 3e-15 lossless]
        set zeros {}
        foreach pin {0.0 5e-15 10e-15} {
            set model [with_parts $bare {cp 0.0 cn 0.0 cx 0.0} [list cp $pin cn $pin cx 0.0]]
            lappend zeros [expr {[bitra::filter_network::resonator_zero $model 30e9 100e9]/1e9}]
        }
        set null [null_ghz $model 50.0 80.0]
        list [expr {[lindex $zeros 0] < [lindex $zeros 1] && [lindex $zeros 1] < [lindex $zeros 2]}] \
            [expr {abs($null - [lindex $zeros 2]) < 0.01}]
    } -result {1 1}

    test parts-1.5 {a resonator with no zero in the range fails and names it} -body {
        set model [fifty_ohm_model 60e-15 30e-15 200e-12 200e-12 20e-15 3e-15 lossless]
        bitra::filter_network::resonator_zero $model 70e9 100e9
    } -returnCodes error -result {the resonator has no zero from 70.0 to 100.0 GHz}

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
        set plan [bitra::filter_network::route_plan [list [segment xstage2_e3 xstage2_e3 bypass 15e-12] \
                                          [segment c2 c2 r1 10e-12 {{rppd {w 0.5u l 2.62u} {c2 vtank1 vss} 0 1}}] \
                                          [segment c2 c2 bank 5e-12 $bank1_upper]]]
        list [lmap entry [dict get $plan outside] {dict get $entry to}] [lmap entry [dict get $plan network] {dict get $entry to}] \
            [dict size [dict get $plan nodes]]
    } -result {{bypass r1} bank 7}

    test route-1.6 {the route L on the filter's path at code 0 runs from each net's root to the fixed Cp} -body {
        set plan [dict get [typ_model [ladders {1e-12 2e-12 4e-12 8e-12 16e-12 32e-12} {3e-12 5e-12 7e-12 9e-12 11e-12}]] routes]
        lmap place {"bank1 cpf port" "bank1 cpf node" "bank2 cpf node"} {format %.1f [expr {[bitra::filter_network::route_path $plan $place]*1e12}]}
    } -result {3.0 35.0 35.0}

    test filter-route-1 {a line from a node that its net does not have yet fails} -body {
        bitra::filter_network::route_plan [list [segment c2 feed cpf 5e-12]]
    } -returnCodes error -match glob -result {route table line *: feed is not yet a node of c2}

    test filter-route-2 {a node drawn twice fails} -body {
        bitra::filter_network::route_plan [list [segment c2 c2 tap 1e-12] [segment c2 c2 tap 2e-12]]
    } -returnCodes error -match glob -result {route table line *: node tap of c2 exists already}

    test filter-route-3 {a terminal that two lines move fails and names the first line} -body {
        set first [segment c2 c2 left 1e-12 {{cap_cmim {} {c2 p1} 0 1}}]
        set second [segment c2 c2 right 1e-12 {{cap_cmim {} {c2 p1} 0 1}}]
        catch {bitra::filter_network::route_plan [list $first $second]} message
        expr {$message eq "route table line [dict get $second line]: terminal 0 of the cap_cmim on c2 and p1 was moved on line [dict get $first line]"}
    } -result 1

    test filter-route-4 {a terminal on another net than the line's fails} -body {
        bitra::filter_network::route_plan [list [segment c2 c2 tap 1e-12 {{cap_cmim {} {c2 p1} 1 1}}]]
    } -returnCodes error -match glob -result {route table line *: terminal 1 of the cap_cmim on c2 and p1 is not on c2}

    test filter-route-5 {a device on three nets is named with all three} -body {
        bitra::filter_network::route_plan [list [segment c2 c2 r1 1e-12 {{rppd {} {c2 vtank1 vss} 0 2}}]]
    } -returnCodes error -match glob -result {route table line *: the filter holds 1 rppd on c2, vtank1 and vss, not 2}

    cleanupTests
}
namespace delete ::bitra_filter_network_test
