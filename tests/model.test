# Tests of bitra::model

package require tcltest 2.5
set library [file normalize [file join [file dirname [info script]] .. lib]]
if {$library ni $::auto_path} {
    lappend ::auto_path $library
}
package require bitra::model 1.0

namespace eval ::bitra::model::test {
    namespace import ::tcltest::*

    variable pi [expr {acos(-1)}]
    variable freq 40e9
    variable omega [expr {2 * $pi * $freq}]

    # Relative closeness, for values that span many decades
    proc near {expected actual {tolerance 1e-9}} {
        expr {abs($actual - $expected) <= $tolerance * max(abs($expected), 1e-300)}
    }

    proc fields {dict args} {
        set values {}
        foreach key $args {
            lappend values [dict get $dict $key]
        }
        return $values
    }

    # Shunt

    test model-shunt-1 {2 mS in parallel with 30 fF is read back} -body {
        lassign [fields [bitra::model::shunt [list 2e-3 [expr {$omega * 30e-15}]] $freq] g c] g c
        list [near 2e-3 $g] [near 30e-15 $c]
    } -result {1 1}

    test model-shunt-2 {an inductive shunt fails} -body {
        bitra::model::shunt {1e-3 -5e-3} $freq "node x"
    } -returnCodes error -match glob -result {*node x*is inductive*}

    test model-shunt-3 {a garbled admittance fails} -body {
        bitra::model::shunt {1e-3 abc} $freq
    } -returnCodes error -match glob -result {*not a finite complex pair*}

    test model-shunt-4 {a missing imaginary part fails} -body {
        bitra::model::shunt {1e-3} $freq
    } -returnCodes error -match glob -result {*not a complex pair*}

    test model-shunt-5 {a frequency of zero fails} -body {
        bitra::model::shunt {1e-3 1e-3} 0
    } -returnCodes error -match glob -result {*not a positive number*}

    test model-shunt-6 {a branch with a negative G, as a tee of caps gives, is read back} -body {
        lassign [fields [bitra::model::shunt [list -7e-5 [expr {$omega * 42e-15}]] $freq] g c] g c
        list [near -7e-5 $g] [near 42e-15 $c]
    } -result {1 1}

    # Inductor

    test model-inductor-1 {117 pH with the Q = 15 loss is read back} -body {
        set l 117e-12
        set r [expr {$omega * $l / 15}]
        lassign [fields [bitra::model::inductor [list $r [expr {$omega * $l}]] $freq] r l] rr ll
        list [near $r $rr] [near 117e-12 $ll]
    } -result {1 1}

    test model-inductor-2 {a capacitive impedance fails} -body {
        bitra::model::inductor {1.0 -20.0} $freq Lb
    } -returnCodes error -match glob -result {*Lb*not inductive*}

    test model-inductor-3 {a negative resistance fails} -body {
        bitra::model::inductor {-1.0 20.0} $freq
    } -returnCodes error -match glob -result {*negative resistance*}

    # Transconductance

    test model-gm-1 {0.2 S lagging by 2 ps is read back} -body {
        set tau 2e-12
        set d [expr {1 + pow($omega * $tau, 2)}]
        set y [list [expr {0.2 / $d}] [expr {-0.2 * $omega * $tau / $d}]]
        lassign [fields [bitra::model::transconductance $y $freq] gm tau] gm got
        list [near 0.2 $gm] [near 2e-12 $got]
    } -result {1 1}

    test model-gm-2 {a real transconductance has no lag} -body {
        fields [bitra::model::transconductance {0.15 0.0} $freq] gm tau
    } -result {0.15 0.0}

    test model-gm-3 {a leading transconductance fails, so a sign slip is caught} -body {
        bitra::model::transconductance {0.2 0.01} $freq "stage 2"
    } -returnCodes error -match glob -result {*stage 2 has a phase of 2.9 degrees*}

    test model-gm-4 {an inverted transconductance fails} -body {
        bitra::model::transconductance {-0.2 -0.001} $freq
    } -returnCodes error -match glob -result {*phase of -179.7 degrees*}

    test model-gm-5 {a zero transconductance fails} -body {
        bitra::model::transconductance {0.0 0.0} $freq
    } -returnCodes error -match glob -result {*is zero*}

    # Compression from a DC transfer

    proc Sweep {function bias step count} {
        set vbe {}
        set ic {}
        for {set index [expr {-$count}]} {$index <= $count} {incr index} {
            set v [expr {$bias + $index * $step}]
            lappend vbe $v
            lappend ic [apply $function [expr {$v - $bias}]]
        }
        list $vbe $ic
    }

    test model-compression-1 {an exponential at 5 mA gives sqrt(2) times 5 mA and a3 of Ic/(6 VT^3)} -body {
        lassign [Sweep {x {expr {5e-3 * exp($x / 0.025)}}} 0.9 0.001 20] vbe ic
        set fit [bitra::model::compression $vbe $ic 0.9]
        list [near [expr {sqrt(2) * 5e-3}] [dict get $fit imax] 1e-3] \
            [near [expr {5e-3 / (6 * pow(0.025, 3))}] [dict get $fit a3] 5e-3] \
            [near 0.2 [dict get $fit a1] 1e-4] [near 5e-3 [dict get $fit current] 1e-4]
    } -result {1 1 1 1}

    test model-compression-2 {a tanh curve gives back its own limit, at 4 mA and at 8 mA} -body {
        set limits {}
        foreach limit {4e-3 8e-3} {
            lassign [Sweep [list x "expr {6e-3 + $limit * tanh(0.1 * \$x / $limit)}"] 0.85 0.0005 20] vbe ic
            lappend limits [near $limit [dict get [bitra::model::compression $vbe $ic 0.85] imax] 1e-3]
        }
        return $limits
    } -result {1 1}

    test model-compression-3 {the fit is taken about the given bias, not the sweep's first point} -body {
        lassign [Sweep {x {expr {5e-3 * exp($x / 0.025)}}} 0.9 0.001 20] vbe ic
        set low [bitra::model::compression $vbe $ic 0.89]
        format %.4f [expr {[dict get $low current] / 5e-3}]
    } -result 0.6703

    test model-compression-4 {a sweep read backwards fails} -body {
        lassign [Sweep {x {expr {5e-3 * exp($x / 0.025)}}} 0.9 0.001 20] vbe ic
        bitra::model::compression [lreverse $vbe] [lreverse $ic] 0.9
    } -returnCodes error -match glob -result {*does not rise with the voltage*}

    test model-compression-5 {a linear transfer has no third-order term to set a limit} -body {
        lassign [Sweep {x {expr {5e-3 + 0.2 * $x}}} 0.9 0.001 20] vbe ic
        set fit [bitra::model::compression $vbe $ic 0.9]
        expr {[dict get $fit imax] > 1.0}
    } -result 1

    test model-compression-6 {too few points fail} -body {
        bitra::model::compression {0.89 0.9 0.91} {4e-3 5e-3 6e-3} 0.9
    } -returnCodes error -result {bitra::model::compression: needs at least 9 points, got 3}

    test model-compression-7 {a garbled current fails} -body {
        lassign [Sweep {x {expr {5e-3 * exp($x / 0.025)}}} 0.9 0.001 20] vbe ic
        bitra::model::compression $vbe [lreplace $ic 3 3 nan] 0.9
    } -returnCodes error -match glob -result {*ic 'nan' is not a number*}

    test model-compression-8 {lists of unequal length fail} -body {
        lassign [Sweep {x {expr {5e-3 * exp($x / 0.025)}}} 0.9 0.001 20] vbe ic
        bitra::model::compression $vbe [lrange $ic 1 end] 0.9
    } -returnCodes error -match glob -result {*not lists of one length*}

    # Intercept

    test model-iip3-1 {products 40 dB under the tones at -40 dBm put IIP3 at -20 dBm} -body {
        bitra::model::iip3_dbm -40 0.1 1e-3 1e-3
    } -result -20.0

    test model-iip3-2 {the larger product sets the intercept, in either order} -body {
        list [bitra::model::iip3_dbm -30 0.1 1e-3 1e-4] [bitra::model::iip3_dbm -30 0.1 1e-4 1e-3]
    } -result {-10.0 -10.0}

    test model-iip3-3 {products 20 dB under the tones put IIP3 10 dB above the input} -body {
        bitra::model::iip3_dbm -30 0.2 0.02 0.02
    } -result -20.0

    test model-iip3-4 {a product as large as the tone fails} -body {
        bitra::model::iip3_dbm -30 0.1 0.1 0.01
    } -returnCodes error -match glob -result {*is not below the tone*}

    test model-iip3-5 {a zero product fails rather than giving an infinite intercept} -body {
        bitra::model::iip3_dbm -30 0.1 0.0 0.01
    } -returnCodes error -match glob -result {*not positive*}

    test model-iip3-6 {a garbled level fails} -body {
        bitra::model::iip3_dbm -30x 0.1 0.01 0.01
    } -returnCodes error -match glob -result {*is not a number*}

    # Two-tone plan and products

    test model-plan-1 {tones on the 100 MHz grid below and above the centre, 20 ns of settling, a 10 ns window} -body {
        set plan [bitra::model::tone_plan 39.927e9]
        list [format %.1f [expr {[dict get $plan low] / 1e6}]] [format %.1f [expr {[dict get $plan high] / 1e6}]] \
            [format %.1f [expr {[dict get $plan settle] * 1e9}]] [format %.1f [expr {[dict get $plan span] * 1e9}]]
    } -result {39900.0 40000.0 20.0 10.0}

    test model-plan-2 {a centre that is no frequency fails} -body {
        bitra::model::tone_plan -40e9
    } -returnCodes error -match glob -result {*not a positive frequency*}

    test model-emf-1 {the EMF for -30 dBm from 50 ohm is 20 mV, the inverse of tone_dbm} -body {
        list [format %.6f [bitra::model::tone_emf -30 50]] [format %.3f [bitra::model::tone_dbm [bitra::model::tone_emf -37.5 50] 50]]
    } -result {0.020000 -37.500}

    test model-emf-2 {a garbled level fails} -body {
        bitra::model::tone_emf -30x 50
    } -returnCodes error -match glob -result {*is not a number*}

    proc Tones {plan amplitudes} {
        lassign $amplitudes a_low a_high a_im_low a_im_high
        set pi [expr {acos(-1)}]
        dict with plan {}
        set times {}
        set values {}
        for {set index 0} {$index <= 3000} {incr index} {
            set t [expr {20e-9 + $index * 1e-11 / 3.0}]
            lappend times $t
            lappend values [expr {$a_low * cos(2 * $pi * $low * $t) + $a_high * sin(2 * $pi * $high * $t + 0.3)
                + $a_im_low * cos(2 * $pi * ($low - $spacing) * $t + 1.0)
                + $a_im_high * cos(2 * $pi * ($high + $spacing) * $t - 0.5)}]
        }
        list $times $values
    }

    test model-products-1 {four tones of unequal size come back in their own places} -body {
        set plan [bitra::model::tone_plan 1.05e9]
        lassign [Tones $plan {1.0 0.5 0.01 0.02}] times values
        set found [bitra::model::tone_products $times $values $plan 20e-9]
        lmap key {tone_low tone_high im3_low im3_high} {format %.4f [dict get $found $key]}
    } -result {1.0000 0.5000 0.0100 0.0200}

    test model-products-2 {a window past the end of the run fails} -body {
        set plan [bitra::model::tone_plan 1.05e9]
        lassign [Tones $plan {1.0 0.5 0.01 0.02}] times values
        bitra::model::tone_products $times $values $plan 25e-9
    } -returnCodes error -match glob -result {*leaves the data*}

    # Tone power

    test model-tone-1 {a 20 mV EMF from 50 ohm is -30 dBm available} -body {
        format %.3f [bitra::model::tone_dbm 0.02 50]
    } -result -30.000

    test model-tone-2 {a negative amplitude fails} -body {
        bitra::model::tone_dbm -0.02 50
    } -returnCodes error -match glob -result {*not positive*}

    cleanupTests
}
namespace delete ::bitra::model::test
