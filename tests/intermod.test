# Tests of bitra::intermod

package require tcltest 2.5
set library [file normalize [file join [file dirname [info script]] .. lib]]
if {$library ni $::auto_path} {
    lappend ::auto_path $library
}
package require bitra::intermod 1.0

namespace eval ::bitra::intermod::test {
    namespace import ::tcltest::* ::bitra::intermod::*

    proc near {expected actual {tolerance 1e-9}} {
        expr {abs($actual - $expected) <= $tolerance}
    }

    # Tones with 21.5 dB of gain and products on a slope of 3 that meet
    # them at -12 dBm in, 9.5 dBm out
    variable levels {-40 -35 -30}
    variable tones {-18.5 -13.5 -8.5}
    variable products {-74.5 -59.5 -44.5}

    proc lower {values amount} {
        set lowered {}
        foreach value $values {
            lappend lowered [expr {$value - $amount}]
        }
        return $lowered
    }

    # Output power

    test intermod-power-1 {0.1 V amplitude into 50 ohm is -10 dBm} -body {
        format %.6f [power_dbm 0.1 50]
    } -result -10.000000

    test intermod-power-2 {doubling the amplitude adds 6.02 dB} -body {
        format %.4f [expr {[power_dbm 0.2 50] - [power_dbm 0.1 50]}]
    } -result 6.0206

    test intermod-power-3 {a zero amplitude fails} -body {
        power_dbm 0.0 50
    } -returnCodes error -match glob -result {*amplitude 0.0 V is not positive}

    test intermod-power-4 {a garbled amplitude fails} -body {
        power_dbm 0.1V 50
    } -returnCodes error -match glob -result {*"0.1V", which is not a finite number}

    # Line fit

    test intermod-fit-1 {three points on a line give its slope and offset} -body {
        set line [fit {-40 -35 -30} {-74.5 -59.5 -44.5}]
        list [near 3.0 [dict get $line slope]] [near 45.5 [dict get $line offset]] \
            [near 0.0 [dict get $line residual]]
    } -result {1 1 1}

    test intermod-fit-2 {a point off the line moves the fit by the least squares amount} -body {
        set line [fit {0 1 2} {0 1 3}]
        list [near 1.5 [dict get $line slope]] [near -1.0 [expr {[dict get $line offset] * 6}]] \
            [near 0.333333333 [dict get $line residual] 1e-6]
    } -result {1 1 1}

    test intermod-fit-3 {one point fails} -body {
        fit {-40} {-18.5}
    } -returnCodes error -match glob -result {*needs at least two points, got 1}

    test intermod-fit-4 {equal abscissae fail} -body {
        fit {-40 -40} {-18.5 -18.0}
    } -returnCodes error -match glob -result {*no line can be fitted}

    # Intercept

    test intermod-intercept-1 {slopes 1 and 3 meet at the known intercept} -body {
        variable levels
        variable tones
        variable products
        set result [intercept $levels $tones $products [lower $products 3]]
        list [near -12.0 [dict get $result iip3_dbm]] [near 9.5 [dict get $result oip3_dbm]] \
            [near 1.0 [dict get $result tone_slope]] [near 3.0 [dict get $result im3_slope]]
    } -result {1 1 1 1}

    test intermod-intercept-2 {the upper product, when it is the worse, sets the intercept} -body {
        variable levels
        variable tones
        variable products
        set result [intercept $levels $tones [lower $products 3] $products]
        list [near -12.0 [dict get $result iip3_dbm]] [dict get $result worst]
    } -result {1 {-74.5 -59.5 -44.5}}

    test intermod-intercept-3 {the worse product is taken at each level, whichever it is} -body {
        variable levels
        variable tones
        set result [intercept $levels $tones {-74.5 -62.5 -47.5} {-77.5 -59.5 -44.5}]
        list [near -12.0 [dict get $result iip3_dbm]] [dict get $result worst]
    } -result {1 {-74.5 -59.5 -44.5}}

    test intermod-intercept-4 {products 6 dB lower put the intercept 3 dB higher} -body {
        variable levels
        variable tones
        variable products
        set result [intercept $levels $tones [lower $products 6] [lower $products 6]]
        near -9.0 [dict get $result iip3_dbm]
    } -result 1

    test intermod-intercept-5 {tones and products swapped fail} -body {
        variable levels
        variable tones
        variable products
        intercept $levels $products $tones $tones
    } -returnCodes error -match glob -result {*is not below its tone*}

    test intermod-intercept-6 {one level fails} -body {
        intercept {-40} {-18.5} {-74.5} {-74.5}
    } -returnCodes error -match glob -result {*needs at least two input levels, got 1}

    test intermod-intercept-7 {a repeated level fails} -body {
        variable tones
        variable products
        intercept {-40 -35 -35} $tones $products $products
    } -returnCodes error -match glob -result {*levels do not rise (-35.0 then -35.0 dBm)}

    test intermod-intercept-8 {falling levels fail} -body {
        intercept {-30 -35 -40} {-8.5 -13.5 -18.5} {-44.5 -59.5 -74.5} {-44.5 -59.5 -74.5}
    } -returnCodes error -match glob -result {*levels do not rise*}

    test intermod-intercept-9 {products on a slope of 1.8 fail rather than give an intercept} -body {
        variable levels
        variable tones
        intercept $levels $tones {-70 -61 -52} {-70 -61 -52}
    } -returnCodes error -match glob -result {*third-order slope 1.800 lies outside 2 to 4}

    test intermod-intercept-10 {products on a slope of 4.2 fail} -body {
        variable levels
        variable tones
        intercept $levels $tones {-80 -59 -38} {-80 -59 -38}
    } -returnCodes error -match glob -result {*third-order slope 4.200 lies outside 2 to 4}

    test intermod-intercept-11 {tones that do not rise with the input fail} -body {
        variable levels
        variable products
        intercept $levels {-18.5 -18.4 -18.3} $products $products
    } -returnCodes error -match glob -result {*output tone slope 0.020 lies outside 0.5 to 1.5}

    test intermod-intercept-12 {a missing product fails} -body {
        variable levels
        variable tones
        intercept $levels $tones {-74.5 -59.5} {-74.5 -59.5 -44.5}
    } -returnCodes error -match glob -result {*3 input levels but 2 lows}

    test intermod-intercept-13 {a garbled tone fails} -body {
        variable levels
        variable products
        intercept $levels {-18.5 -13.5x -8.5} $products $products
    } -returnCodes error -match glob -result {*"-13.5x", which is not a finite number}

    test intermod-intercept-14 {an infinite product fails} -body {
        variable levels
        variable tones
        intercept $levels $tones {-74.5 -Inf -44.5} {-74.5 -59.5 -44.5}
    } -returnCodes error -match glob -result {*"-Inf", which is not a finite number}

    cleanupTests
}
namespace delete ::bitra::intermod::test
