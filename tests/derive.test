# Tests of scripts/derive.tcl and bitra::network

package require tcltest 2.5

# Helpers and tests live in their own namespace, so this file can share an
# interpreter with the other test files
namespace eval ::bitra_derive_test {
    namespace import ::tcltest::*

    variable project_root [file dirname [file dirname [file normalize [info script]]]]
    lappend auto_path [file join $project_root lib]
    package require bitra::network
    package require bitra::filter_network
    package require bitra::inductor
    source [file join $project_root scripts derive.tcl]
    variable cases [file join $project_root tests cases derive]
    variable pi [expr {acos(-1.0)}]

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

    # Bank 1's p1 bus as a ladder from p1 to bit 3's tap and on to bit 0's,
    # 0.1 ohm and 1 pH a segment
    proc far_ladder {} {
        set entries {}
        set from p1
        set line 0
        foreach bit {3 2 1 0} {
            lappend entries [dict create net p1 from $from to b$bit layer metal6 length 10.0 width 3.0 height 4.93 \
                line [incr line] l 1e-12 r 0.1 \
                matches [list [list cap_cmim {} [list xfilter_xbank1_y$bit p1] 1 [expr {1 << $bit}]]]]
            set from b$bit
        }
        return $entries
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

    test input-1.9 {a corner without its detector-on port table fails and names it} -body {
        set text [read_text [file join $cases design.tcl]]
        derive::load_design [scratch [regsub {ports_on ports_slow_hot_on.txt } $text ""]]
    } -returnCodes error -match glob -result {*corner slow_hot has no ports_on}

    test input-1.11 {unit scales whose bit 0 is not 1.0 fail} -body {
        derive::load_design [scratch "[read_text [file join $cases design.tcl]]\nset unit_scales {0.9 0.88 0.88 0.85}\n"]
    } -returnCodes error -match glob -result {design parameter unit_scales must hold four scales, the first 1.0*}

    test input-1.14 {a design file without a route table fails and names it} -body {
        derive::load_design [scratch [committed_design_without routes]]
    } -returnCodes error -match glob -result {*missing parameter routes}

    test input-1.10 {a garbled extraction allowance fails} -body {
        derive::load_design [scratch "[read_text [file join $cases design.tcl]]\nset extraction_ghz 0.6GHz\n"]
    } -returnCodes error -match glob -result {design parameter extraction_ghz must be zero or a positive number*}

    test input-1.19 {a garbled extraction slope fails} -body {
        derive::load_design [scratch "[read_text [file join $cases design.tcl]]\nset extraction_slope_ghz 0.02/code\n"]
    } -returnCodes error -match glob -result {design parameter extraction_slope_ghz must be a number*}

    test input-1.20 {a negative self-resonance shift fails} -body {
        derive::load_design [scratch "[read_text [file join $cases design.tcl]]\nset srf_shift_ghz -0.2\n"]
    } -returnCodes error -match glob -result {design parameter srf_shift_ghz must be zero or a positive number*}

    test input-1.25 {switch scales of three bits fail} -body {
        derive::load_design [scratch "[read_text [file join $cases design.tcl]]\nset switch_scales {1.0 0.9 0.9}\n"]
    } -returnCodes error -match glob -result {design parameter switch_scales must hold four scales*}

    test input-1.26 {a bank bus of no width fails} -body {
        derive::load_design [scratch "[read_text [file join $cases design.tcl]]\nset bus_width_um 0\n"]
    } -returnCodes error -match glob -result {design parameter bus_width_um must be a positive number*}

    test input-1.27 {a switch scale below its bit's branch Q rule fails and names the bit} -body {
        set design [derive::load_design [file join $cases design.tcl]]
        dict set design switch_scales {1.0 1.0 1.0 0.7}
        derive::with_bank [derive::base_model $design] 30e-15 11e-15
    } -returnCodes error -result {switch scale 0.7 gives bit 3 a branch Q of 8.44, below 10}

    # The committed design on the drawn L1 and L2, with the models named by their full path
    proc drawn_design {} {
        variable project_root
        variable cases
        set text [committed_design_without c2]
        set kept [lmap line [split $text \n] {if {[regexp {^\s*set\s+l_ratio\s} $line]} continue; set line}]
        set path [file join $cases drawn_design.tcl]
        set channel [open $path w]
        puts $channel [join $kept \n]
        puts $channel "set inductor_models [file join $project_root circuits inductor_parts.spice]"
        close $channel
        variable scratch_files
        lappend scratch_files $path
        return $path
    }

    test input-1.21 {C2 given beside the drawn inductors fails and names it} -body {
        derive::load_design [scratch "[read_text [drawn_design]]\nset c2 75e-15\n"]
    } -returnCodes error -match glob -result {*c2 is set by the drawn inductors*}

    test input-1.22 {a design file with neither the drawn inductors nor C2 fails and names C2} -body {
        derive::load_design [scratch [committed_design_without inductor_models]]
    } -returnCodes error -match glob -result {*missing parameter c2}

    test input-1.23 {inductor models without L2 fail and name it} -body {
        set text [read_text [file join $project_root circuits inductor_parts.spice]]
        regsub {\.subckt bitra_part_l2 .*?\.ends bitra_part_l2} $text "" text
        derive::drawn_resonator [scratch $text]
    } -returnCodes error -match glob -result {*hold no bitra_part_l2}

    test input-1.24 {an own-loss model with a resistor under a pin fails} -body {
        derive::drawn_resonator [file join $project_root circuits inductor_parts_own.spice]
    } -returnCodes error -match glob -result {bitra_part_l1 of * carries a resistor under a pin*}

    test zero-1.1 {C2 solved for the drawn resonator puts its zero on 64 GHz within 0.05 GHz, with L1 and R as the bench model's} -body {
        set model [derive::base_model [derive::load_design [drawn_design]]]
        set zero [expr {[bitra::filter_network::resonator_zero $model 30e9 100e9]/1e9}]
        list [expr {abs($zero - 64.0) < 0.05}] [dict get $model l1] [dict get $model r_l1]
    } -result [list 1 {*}[apply {{} {
        set models [bitra::inductor::read_models [file join $::bitra_derive_test::project_root circuits inductor_parts.spice]]
        list [dict get $models l1 l] [dict get $models l1 r]
    }}]]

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
    variable review_rows [bitra::filter_network::sweep $review_model 1.0]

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

    variable committed_report ""
    test generate-1.1 {derive.tcl regenerates circuits/filter_values.spice unchanged} -body {
        variable committed_report
        set out [scratch ""]
        set report [scratch ""]
        exec [info nameofexecutable] [file join $project_root scripts derive.tcl] --out $out --report $report
        set committed_report [read_text $report]
        string equal [read_text $out] [read_text [file join $project_root circuits filter_values.spice]]
    } -result 1

    test generate-1.4 {every bit's branch of the written values meets Q 10 with its own finger width, and follows its switch scale} -body {
        set text [read_text [file join $project_root circuits filter_values.spice]]
        set switch [bitra::filter_network::read_switch [file join $cases switch_typ.txt]]
        set design [derive::load_design [file join $cases design.tcl]]
        set result {}
        foreach bit {0 1 2 3} unit {cu cu1 cu2 cu3} scale [dict get $design switch_scales] {
            if {![regexp "\\.param bitra_w$bit=(\\S+)" $text -> finger] || ![regexp "\\.param bitra_$unit=(\\S+)" $text -> cu]} {
                error "bitra_w$bit or bitra_$unit is missing"
            }
            regexp {\.param bitra_w0=(\S+)} $text -> w0
            set q [expr {$finger*1e6*[dict get $switch on108_gt_$bit]/(2.0*$pi*40e9*$cu/2.0)}]
            lappend result [expr {$q >= 10.0 - 1e-3}] [expr {abs($finger/$w0 - $scale) < 0.011/($w0*1e6)}]
        }
        return $result
    } -result {1 1 1 1 1 1 1 1}

    test generate-1.5 {the written bus width is the design's, and the route table draws every bank bus segment at it on TopMetal1} -body {
        set text [read_text [file join $project_root circuits filter_values.spice]]
        set design [derive::load_design [file join $cases design.tcl]]
        regexp {\.param bitra_bus_w=(\S+)} $text -> written
        set drawn {}
        foreach entry [bitra::routes::read_table [file join $cases routes.txt]] {
            if {[dict get $entry net] in {c2 p1 b p2} && [string match bit* [dict get $entry to]]} {
                lappend drawn "[dict get $entry layer] [dict get $entry width]"
            }
        }
        list [expr {abs($written*1e6 - [dict get $design bus_width_um]) < 1e-9}] [llength $drawn] \
            [lsort -unique $drawn]
    } -result [list 1 16 [list [format "metal6 %.2f" 3.0]]]

    test generate-1.6 {the report predicts every code's centre and peak, the code steps and the pick error at every corner} -body {
        variable committed_report
        if {$committed_report eq ""} {
            error "generate-1.1 wrote no report"
        }
        set found {}
        foreach corner {typ slow_cold slow_hot fast_cold} {
            lappend found [regexp "Code steps at $corner, predicted" $committed_report] \
                [regexp "Corner $corner \\(\[^\n\]*\n(\[^\n\]*\n)*?  pick error \[0-9.\]+ GHz" $committed_report]
        }
        lappend found [llength [regexp -all -inline {worst code step [0-9.]+ dB/GHz} $committed_report]]
    } -result {1 1 1 1 1 1 1 1 4}

    # Balance of the bits

    test balance-1 {the least switch scales put every bit's branch at exactly the Q rule} -body {
        set model [derive::with_bank [derive::base_model [derive::load_design [file join $cases design.tcl]]] 30e-15 11e-15]
        dict set model switch_scales [derive::least_scales $model]
        lmap bit {0 1 2 3} {format %.4f [derive::branch_q $model $bit]}
    } -result {10.0000 10.0000 10.0000 10.0000}

    test balance-2 {the balance keeps every scale at or above the Q rule and lowers the imbalance from the least scales} -body {
        set model [derive::with_bank [derive::base_model [derive::load_design [file join $cases design.tcl]]] 30e-15 11e-15]
        set least [derive::least_scales $model]
        dict set model switch_scales [lmap scale $least {expr {ceil($scale*100.0 - 1e-6)/100.0}}]
        set start [derive::imbalance $model]
        lassign [derive::balance_switches $model {0.08}] scales value
        set above 1
        foreach scale $scales floor $least {
            if {$scale < $floor - 1e-9} {
                set above 0
            }
        }
        list $above [expr {$value < $start}]
    } -result {1 1}

    test balance-3 {the code steps of derive's rows are the search bench's figure on the same table} -body {
        set rows {}
        for {set code 0} {$code < 16} {incr code} {
            lappend rows [list $code [expr {41.5 - 0.3*$code}] [expr {14.0 + ($code >= 8 ? 0.09 : 0.0)}]]
        }
        set steps [derive::code_steps $rows]
        format "%.3f %s" [dict get $steps worst] [dict get $steps pair]
    } -result {0.300 7 8}

    test balance-4 {a bit far down a lossy bus loses more of its Q than the bit at the feed} -body {
        set model [derive::with_bank [derive::base_model [derive::load_design [file join $cases design.tcl]]] 30e-15 11e-15]
        dict set model routes [bitra::filter_network::route_plan [::bitra_derive_test::far_ladder]]
        set rows [derive::bit_losses $model]
        set alone [dict replace $model routes [bitra::filter_network::route_plan {}]]
        set bare [derive::bit_losses $alone]
        list [format %.3f [lindex $rows 0 3]] [format %.3f [lindex $rows 3 3]] \
            [expr {[lindex $bare 0 4] > [lindex $rows 0 4]}] [expr {abs([lindex $bare 3 4] - [lindex $rows 3 4]) < 1e-9}]
    } -result {0.300 0.000 1 1}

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
        set switch [bitra::filter_network::read_switch [file join $cases switch_typ.txt]]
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
