# Tests of the code-step figure of the search bench

package require tcltest 2.5
set library [file normalize [file join [file dirname [info script]] .. lib]]
if {$library ni $::auto_path} {
    lappend ::auto_path $library
}
package require bitra::measure 1.0
package require bitra::bench 1.0

namespace eval ::bitra::code_steps::test {
    namespace import ::tcltest::*

    # Sixteen codes 0.3 GHz apart from 41.5 GHz down, peaks rising 0.006 dB a
    # code (0.02 dB/GHz), and the given peak changes added from each code up
    proc Table {steps} {
        set centres {}
        set peaks {}
        set lift 0.0
        for {set code 0} {$code < 16} {incr code} {
            if {[dict exists $steps $code]} {
                set lift [expr {$lift + [dict get $steps $code]}]
            }
            lappend centres [expr {41.5 - 0.3 * $code}]
            lappend peaks [expr {20.0 + 0.006 * $code + $lift}]
        }
        list $centres $peaks
    }

    proc Worst {table} {
        set result [::bitra::measure::code_steps {*}$table]
        format "%.4f %s" [dict get $result worst] [dict get $result pair]
    }

    # Figures of one detector state as the search bench keeps them
    proc Figures {centres peaks} {
        set figures [dict create]
        foreach code [lsort -integer [lrange {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} 0 [llength $centres]-1]] \
            centre $centres peak $peaks {
            dict set figures $code [dict create centre $centre peak $peak at40 0.0 at_edge 0]
        }
        return $figures
    }

    # Known table

    test code_steps-1.1 {an even table gives its slope on every pair} -body {
        set result [::bitra::measure::code_steps {*}[Table {}]]
        lsort -unique [lmap row [dict get $result rows] {format %.4f [lindex $row 4]}]
    } -result 0.0200

    test code_steps-1.2 {the pairs run from 1-2 to 13-14} -body {
        set result [::bitra::measure::code_steps {*}[Table {}]]
        lmap row [dict get $result rows] {lrange $row 0 1}
    } -result {{1 2} {2 3} {3 4} {4 5} {5 6} {6 7} {7 8} {8 9} {9 10} {10 11} {11 12} {12 13} {13 14}}

    test code_steps-1.3 {each row holds the centre and peak changes with their signs} -body {
        set result [::bitra::measure::code_steps {*}[Table {8 0.054}]]
        lassign [lindex [dict get $result rows] 6] low high df dp ratio
        format "%d %d %.3f %.3f %.3f" $low $high $df $dp $ratio
    } -result {7 8 -0.300 0.060 0.200}

    # Steps up and down

    test code_steps-2.1 {a step up at the MSB} -body {
        Worst [Table {8 0.09}]
    } -result {0.3200 7 8}

    test code_steps-2.2 {a step down counts by its size} -body {
        Worst [Table {4 -0.12}]
    } -result {0.3800 3 4}

    test code_steps-2.3 {unequal steps, the larger one above} -body {
        Worst [Table {3 0.045 11 -0.105}]
    } -result {0.3300 10 11}

    test code_steps-2.4 {unequal steps, the larger one below} -body {
        Worst [Table {3 -0.105 11 0.045}]
    } -result {0.3300 2 3}

    test code_steps-2.5 {the end pairs 0-1 and 14-15 are left out} -body {
        Worst [Table {1 0.9 15 -0.9 6 0.03}]
    } -result {0.1200 5 6}

    test code_steps-2.6 {a shorter centre step weighs the same peak change more} -body {
        lassign [Table {}] centres peaks
        lset centres 9 [expr {[lindex $centres 8] - 0.15}]
        lset peaks 9 [expr {[lindex $peaks 8] + 0.03}]
        Worst [list $centres $peaks]
    } -result {0.2000 8 9}

    # Bad tables

    test code_steps-3.1 {a table short of code 14 fails} -body {
        lassign [Table {}] centres peaks
        ::bitra::measure::code_steps [lrange $centres 0 13] [lrange $peaks 0 13]
    } -returnCodes error -result {code_steps: the table holds codes 0 to 13, not up to 14}

    test code_steps-3.2 {a garbled peak fails} -body {
        lassign [Table {}] centres peaks
        lset peaks 5 nan
        ::bitra::measure::code_steps $centres $peaks
    } -returnCodes error -match glob -result {code_steps: *nan*}

    test code_steps-3.3 {a word among the centres fails} -body {
        lassign [Table {}] centres peaks
        lset centres 2 peak
        ::bitra::measure::code_steps $centres $peaks
    } -returnCodes error -match glob -result {code_steps: *"peak" is not a number}

    test code_steps-3.4 {centres and peaks of unequal length fail} -body {
        lassign [Table {}] centres peaks
        ::bitra::measure::code_steps $centres [lrange $peaks 0 end-1]
    } -returnCodes error -result {code_steps: 16 centres but 15 peaks}

    test code_steps-3.5 {two codes on one centre fail} -body {
        lassign [Table {}] centres peaks
        lset centres 10 [lindex $centres 9]
        ::bitra::measure::code_steps $centres $peaks
    } -returnCodes error -match glob -result {code_steps: codes 9 and 10 share a centre at *}

    test code_steps-3.6 {no pair between the codes fails} -body {
        ::bitra::measure::code_steps {*}[Table {}] 7 7
    } -returnCodes error -result {code_steps: codes 7 to 7 hold no pair}

    # Both detector states in the search bench

    test code_steps-4.1 {the worse state is named, off worse} -body {
        lassign [Table {6 0.06}] centres peaks
        set off [Figures $centres $peaks]
        lassign [Table {9 0.03}] centres peaks
        set on [Figures $centres $peaks]
        set result [::bitra::bench::code_step_figure $off $on]
        format "%.4f %s %s" [dict get $result worst] [dict get $result state] [dict get $result pair]
    } -result {0.2200 off 5 6}

    test code_steps-4.2 {the worse state is named, on worse} -body {
        lassign [Table {9 0.03}] centres peaks
        set off [Figures $centres $peaks]
        lassign [Table {6 0.06}] centres peaks
        set on [Figures $centres $peaks]
        set result [::bitra::bench::code_step_figure $off $on]
        format "%.4f %s %s" [dict get $result worst] [dict get $result state] [dict get $result pair]
    } -result {0.2200 on 5 6}

    test code_steps-4.3 {a code missing from a state's table fails} -body {
        lassign [Table {}] centres peaks
        set off [Figures $centres $peaks]
        set on [Figures [lrange $centres 0 14] [lrange $peaks 0 14]]
        ::bitra::bench::code_step_figure $off $on
    } -returnCodes error -result {bitra::bench: the on code table holds no code 15}

    test code_steps-4.4 {a peak at the sweep's edge fails} -body {
        lassign [Table {}] centres peaks
        set off [Figures $centres $peaks]
        dict set off 3 at_edge 1
        ::bitra::bench::code_step_figure $off $off
    } -returnCodes error -result {bitra::bench: the peak of S21 at code 3, detector off, lies at the edge of the sweep}

    cleanupTests
}
namespace delete ::bitra::code_steps::test
