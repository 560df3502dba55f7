# Tests of lib/bitra/register.tcl

package require tcltest 2.5
namespace eval ::bitra_register_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases register]
    lappend ::auto_path [file join $root lib]
    package require bitra::register 1.0

    proc text {name} {
        variable cases
        set channel [open [file join $cases $name] r]
        set content [read $channel]
        close $channel
        return $content
    }

    proc flops {name} {
        bitra::register::word_flops [text $name] [text cells.spice]
    }

    proc summary {flops} {
        set out {}
        dict for {line flop} $flops {
            lappend out $line [dict get $flop instance] [dict get $flop polarity]
        }
        return $out
    }

    # Known answers

    test register-1 {each line reaches its flip-flop, through the inverter and past the gate} -body {
        summary [flops macro.spice]
    } -result {t0 xheld0 1 t1 xheld1 1 t2 xheld2 1 t3 xheld3 0 det_en xheld4 1}

    test register-2 {a keeper holds net5 of each flip-flop at the stored bit, at Q's level} -body {
        lrange [bitra::register::keepers [flops macro.spice] vdig vss [text netlist.spice]] 0 1
    } -result {{Rkeep0 xctrl_xheld0_net5 keep0 1k} {Vkeep0 keep0 vss {vdig*(floor(code/1)-2*floor(code/2))}}}

    test register-3 {behind an inverter the stored level is the line's complement, and det_en follows det} -body {
        set lines [bitra::register::keepers [flops macro.spice] vdig vss [text netlist.spice]]
        list [lindex $lines 7] [lindex $lines 9]
    } -result {{Vkeep3 keep3 vss {vdig*(1-(floor(code/8)-2*floor(code/16)))}} {Vkeep4 keep4 vss {vdig*(det)}}}

    test register-4 {code 11 keeps 1 1 0 on the flip-flops of t0 to t2, and 0 behind t3's inverter} -body {
        set lines [bitra::register::keepers [flops macro.spice] vdig vss [text netlist.spice]]
        set values {}
        foreach index {1 3 5 7} {
            regexp {\{(.*)\}$} [lindex $lines $index] -> expression
            lappend values [expr [string map {vdig 1.0 code 11.0} $expression]]
        }
        set values
    } -result {1.0 1.0 0.0 0.0}

    test register-4.0 {the keepers' levels of a word are those that their expressions give, for every word} -body {
        set flops [flops macro.spice]
        set lines [bitra::register::keepers $flops vdig vss [text netlist.spice]]
        set misses {}
        for {set code 0} {$code < 16} {incr code} {
            foreach det {0 1} {
                set levels [bitra::register::keeper_levels $flops 1.2 $code $det]
                foreach index {1 3 5 7 9} level $levels {
                    regexp {\{(.*)\}$} [lindex $lines $index] -> expression
                    set value [expr [string map [list vdig 1.2 code $code.0 det $det.0] $expression]]
                    if {abs($value - $level) > 1e-12} {
                        lappend misses $code $det $index
                    }
                }
            }
        }
        list [bitra::register::keeper_levels $flops 1.2 11 1] $misses
    } -result {{1.2 1.2 0.0 0.0 1.2} {}}

    test register-4.0.1 {a keeper whose bit is neither of code nor of det is refused} -body {
        bitra::register::keeper_levels {t0 {block x instance y cell z polarity 1 bit {mode 0}}} 1.2 3 1
    } -returnCodes error -match glob -result {*t0 carries a bit of mode*}

    test register-4.1 {test_mode through the flow's input buffer still gates det_en} -body {
        dict get [flops buffered_mode.spice] det_en instance
    } -result xheld4

    test register-4.2 {flat names are in lower case with the dots of the flow's names turned to underscores} -body {
        bitra::register::flat_name {xctrl {xctrl.held[0]$_DFF_PN0_} net5}
    } -result {xctrl_xctrl_held[0]$_dff_pn0__net5}

    test register-4.3 {the flip-flops outside the word are idle, and only those} -body {
        lmap flop [bitra::register::idle_flops [text idle.spice] [bitra::register::word_flops [text idle.spice] [text cells.spice]]] {
            lindex $flop 1
        }
    } -result {xcount0 xshift0}

    test register-4.4 {each idle flip-flop's slave latch is held at ground} -body {
        set flops [bitra::register::word_flops [text idle.spice] [text cells.spice]]
        bitra::register::idle_keepers [bitra::register::idle_flops [text idle.spice] $flops] vss [text idle_netlist.spice]
    } -result {{Ridle0 xctrl_xcount0_net5 vss 1k} {Ridle1 xctrl_xshift0_net5 vss 1k}}

    test register-4.5 {an idle flip-flop whose node the netlist lacks is refused} -body {
        set flops [bitra::register::word_flops [text idle.spice] [text cells.spice]]
        bitra::register::idle_keepers [bitra::register::idle_flops [text idle.spice] $flops] vss [text netlist.spice]
    } -returnCodes error -match glob -result {*node xctrl_xcount0_net5 of idle flip-flop xcount0 is not in the extracted netlist*}

    test register-4.6 {a word whose controller is not in the schematic is refused} -body {
        bitra::register::idle_flops [text idle.spice] {t0 {block xnone instance xheld0}}
    } -returnCodes error -match glob -result {*controller xnone is not in the schematic*}

    # Misses

    test register-5 {a NAND gate on the enable path is refused} -body {
        flops nand_gate.spice
    } -returnCodes error -match glob -result {*no buffer, inverter, gate or flip-flop*}

    test register-6 {a line with two drivers is refused} -body {
        flops two_drivers.spice
    } -returnCodes error -match glob -result {*has 2 drivers, not one*}

    test register-7 {an instance with fewer nets than its cell's ports is refused} -body {
        flops short_instance.spice
    } -returnCodes error -match glob -result {*has 5 nets, its cell sg13g2_dfrbpq_1 6 ports*}

    test register-8 {a node that the extracted netlist lacks is refused} -body {
        bitra::register::keepers [flops macro.spice] vdig vss [text missing_node.spice]
    } -returnCodes error -match glob -result {*xctrl_xheld4_net5 of det_en's flip-flop is not in the extracted netlist*}

    test register-9 {a schematic with no bitra_macro is refused} -body {
        bitra::register::word_flops [text cells.spice] [text cells.spice]
    } -returnCodes error -match glob -result {*holds no bitra_macro*}

    cleanupTests
}
namespace delete ::bitra_register_test
