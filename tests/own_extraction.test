# Tests of scripts/own_extraction.tcl, the extraction of a cell with drawn inductors

package require tcltest 2.5
namespace eval ::bitra_own_extraction_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases own_extraction]
    variable scratch [file join $root build tests own_extraction]
    source [file join $root scripts own_extraction.tcl]

    file delete -force $scratch
    file mkdir $scratch
    exec {*}[own_extraction::python] [file join $cases make_case.py] $scratch 2>@1

    proc case {name} {
        variable cases
        file join $cases $name
    }

    # The part calls that Magic finds in one test layout
    proc calls {variant {parts {bitra_tp bitra_tq}}} {
        variable scratch
        set work [file join $scratch $variant]
        set layout [own_extraction::abstract [file join $scratch $variant.gds] case $parts $work]
        own_extraction::connections [file join $work abstract.gds] case $parts [dict get $layout places] $work
    }

    proc sizes {} {
        dict create bitra_tp {5 2.1 31.5 1} bitra_tq {6 2 40 2}
    }

    # v(b) of a part from a 1 V source into 1 ohm, with the model written for both parts
    proc drive {w s d turns} {
        variable scratch
        set model [file join $scratch inductor2.spice]
        own_extraction::write_text $model [own_extraction::model [case parts.spice] [sizes]]\n
        set deck [file join $scratch drive.sp]
        own_extraction::write_text $deck [join [list "* inductor2 into 1 ohm" ".include $model" \
            "vs a 0 dc 1" "x1 a b 0 inductor2 w=${w}u s=${s}u d=${d}u nr_r=$turns" "rl b 0 1" \
            ".control" "set num_threads=1" "op" "print v(b)" ".endc" ".end"] \n]\n
        set status [catch {exec ngspice -b $deck 2>@1} output]
        if {$status || ![regexp -line {^v\(b\) = (\S+)} $output -> value]} {
            error "ngspice ran no operating point: [lindex [split [string trim $output] \n] end]"
        }
        format %.4f $value
    }

    # Connections

    test own-extraction-1 {each part is on the two nets under its pins, p first} -body {
        calls good
    } -result {{Xbitra_tp_0 bitra_tp a b} {Xbitra_tq_0 bitra_tq c d}}

    test own-extraction-2 {a mirrored part gives its two nets in the other order} -body {
        calls swapped
    } -result {{Xbitra_tp_0 bitra_tp b a} {Xbitra_tq_0 bitra_tq c d}}

    test own-extraction-3 {a part turned a quarter clockwise keeps its own pin order} -body {
        calls turned
    } -result {{Xbitra_tp_0 bitra_tp b a} {Xbitra_tq_0 bitra_tq c d}}

    test own-extraction-4 {the sizes come from the PCell's text and the places from the layout} -body {
        set layout [own_extraction::abstract [file join $scratch good.gds] case {bitra_tp bitra_tq} \
            [file join $scratch sizes]]
        list [dict get $layout sizes] [dict get $layout places]
    } -result {{bitra_tp {5 2.1 31.5 1} bitra_tq {6 2 40 2}} {bitra_tp 1 bitra_tq 1}}

    test own-extraction-5 {a pin on no metal fails} -body {
        calls nometal
    } -returnCodes error -result {pin n of bitra_tp at (3.500, 0.000) touches no 134/0 metal}

    test own-extraction-6 {both pins on one net fail} -body {
        calls onenet
    } -returnCodes error -result {pins p and n of Xbitra_tp_0 (bitra_tp) are both on net a}

    test own-extraction-7 {a pin on a net with no label fails} -body {
        calls unlabelled
    } -returnCodes error -match glob -result {pin n of Xbitra_tp_0 (bitra_tp) is on a net with no label*}

    test own-extraction-8 {a part cell that the GDS does not hold fails} -body {
        calls good {bitra_tp bitra_tz}
    } -returnCodes error -match glob -result {*good.gds holds no part cell bitra_tz}

    test own-extraction-9 {a part cell that is not placed fails} -body {
        calls good {bitra_tp bitra_tr}
    } -returnCodes error -result {part cell bitra_tr is not placed under case}

    test own-extraction-10 {a part cell with no inductor2 text fails} -body {
        calls good bitra_ts
    } -returnCodes error -match glob -result {part cell bitra_ts holds no inductor2 PCell*}

    test own-extraction-11 {a missing GDS fails} -body {
        calls missing
    } -returnCodes error -match glob -result {no GDS *missing.gds}

    test own-extraction-12 {a garbled GDS fails} -body {
        calls garbled
    } -returnCodes error -match glob -result {cannot read *garbled.gds*}

    # Netlists

    test own-extraction-13 {the rest's schematic loses its inductor2 instances and keeps the others} -body {
        own_extraction::rest_schematic [case case.spice] case case_rest
    } -result [list [join [list "* Two test parts between their pads, and a cap on a" \
        ".include [case parts.spice]" ".subckt case_rest a b c d vss" "xc a vss cap_cmim w=10u l=10u" \
        ".ends case_rest" ""] \n] 2]

    test own-extraction-14 {the parts join the rest's netlist under the cell's own name} -body {
        own_extraction::assemble [case rest.spice] case_rest case \
            {{Xbitra_tp_0 bitra_tp b a} {Xbitra_tq_0 bitra_tq c d}} [sizes] vss
    } -result [join [list \
        "* case: signoff's extraction of the rest and the drawn inductors as the kit's inductor2 (scripts/own_extraction.tcl)" \
        ".subckt case a b c d vss" "X0 a vss cap_cmim l=10u w=10u" "Cw0 a b 1.5e-15" "Cw1 c vss 2.5e-15" \
        "Xbitra_tp_0 b a vss inductor2 w=5u s=2.1u d=31.5u nr_r=1" \
        "Xbitra_tq_0 c d vss inductor2 w=6u s=2u d=40u nr_r=2" ".ends case" ""] \n]

    test own-extraction-15 {a part net that the rest's netlist lacks fails} -body {
        own_extraction::assemble [case rest.spice] case_rest case {{Xbitra_tp_0 bitra_tp a e}} [sizes] vss
    } -returnCodes error -match glob -result {net e under pin n of Xbitra_tp_0 (bitra_tp) is not a net of *rest.spice}

    test own-extraction-16 {a ground that the rest's netlist lacks fails} -body {
        own_extraction::assemble [case rest.spice] case_rest case {{Xbitra_tp_0 bitra_tp a b}} [sizes] gnd
    } -returnCodes error -match glob -result {*rest.spice has no net gnd for the parts' ground plane}

    test own-extraction-17 {a missing netlist of the rest fails} -body {
        own_extraction::assemble [case nothing.spice] case_rest case {} [sizes] vss
    } -returnCodes error -match glob -result {*nothing.spice cannot be read}

    test own-extraction-18 {a garbled netlist of the rest fails} -body {
        own_extraction::assemble [case garbled.spice] case_rest case {} [sizes] vss
    } -returnCodes error -match glob -result {*garbled.spice: .subckt bitra_part_tp has no .ends}

    # Model

    test own-extraction-19 {each part's size picks its own model in ngspice} -body {
        list [drive 5 2.1 31.5 1] [drive 6 2 40 2]
    } -result {0.5000 0.2500}

    test own-extraction-20 {a size that no part has stops ngspice} -body {
        drive 7 2.1 31.5 1
    } -returnCodes error -match glob -result {ngspice ran no operating point*}

    test own-extraction-21 {a capacitor that one part lacks is zero there} -body {
        lsearch -inline [split [own_extraction::model [case parts.spice] [sizes]] \n] cacross*
    } -result {cacross p n {part == 1 ? 0 : part == 2 ? 1e-15 : 1/0}}

    test own-extraction-22 {a part with no model fails} -body {
        own_extraction::model [case parts.spice] [dict create bitra_tz {5 2.1 20 1}]
    } -returnCodes error -match glob -result {*parts.spice holds no bitra_part_tz}

    test own-extraction-23 {two parts with the same sizes fail} -body {
        own_extraction::model [case parts.spice] [dict create bitra_tp {5 2.1 31.5 1} bitra_tq {5 2.1 31.5 1}]
    } -returnCodes error -result {bitra_tq and bitra_tp have the same sizes (5 2.1 31.5 1), so inductor2 cannot tell them apart}

    test own-extraction-24 {a garbled model library fails} -body {
        own_extraction::model [case garbled.spice] [sizes]
    } -returnCodes error -match glob -result {*garbled.spice: .subckt bitra_part_tp has no .ends}

    test own-extraction-25 {the command wants its output} -body {
        exec tclsh [file join $root scripts own_extraction.tcl] --gds [file join $scratch good.gds] --top case
    } -returnCodes error -match glob -result {own_extraction: usage: *}

    file delete -force $scratch
    cleanupTests
}
namespace delete ::bitra_own_extraction_test
