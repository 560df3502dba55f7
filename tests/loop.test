# Tests of bitra::loop

package require tcltest 2.5
set library [file normalize [file join [file dirname [info script]] .. lib]]
if {$library ni $::auto_path} {
    lappend ::auto_path $library
}
package require bitra::loop 1.0

namespace eval ::bitra::loop::test {
    namespace import ::tcltest::* ::bitra::loop::*

    variable cases [file join [file dirname [file normalize [info script]]] cases loop]

    source [file join [file dirname [file normalize [info script]]] digits.tcl]
    customMatch digits ::bitra::digits::match

    # The probe runs of loops.cir, simulated once into a scratch folder so
    # that no generated table is committed. A missing ngspice fails the tests
    # that need it.
    proc Generated {name run} {
        variable cases
        variable generated
        if {![info exists generated]} {
            set directory [makeDirectory loop_cases]
            set here [pwd]
            cd $directory
            try {
                exec ngspice -b [file join $cases loops.cir] 2>@1
            } finally {
                cd $here
            }
            set generated $directory
        }
        return [file join $generated ${name}_$run.data]
    }

    proc Measured {name} {
        set figures [measure [Generated $name voltage] [Generated $name current]]
        list [expr {[dict get $figures crossover_hz] / 1e6}] [dict get $figures phase_margin_deg] \
            [dict get $figures low_gain_db] [dict get $figures low_freq_hz]
    }

    # One frequency of both runs, as read_run gives them
    proc Runs {load_1 current_1 load_2 current_2} {
        lassign $load_1 re im
        set voltage [dict create path voltage freqs {1e6} load [list $load_1] \
            driver [list [list [expr {$re - 1.0}] $im]] current [list $current_1]]
        set current [dict create path current freqs {1e6} load [list $load_2] \
            driver [list $load_2] current [list $current_2]]
        list $voltage $current
    }

    # Combination

    # Forward gain 10 from a 1 kohm source into a 1 kohm load, so T = 5. The
    # voltage run alone reads 11 (10 plus the source over the load), and
    # Tian's sum without its factor of 2 reads 11 as well.
    test loop-1.1 {Tian's combination gives the return ratio of a loaded loop} -body {
        lassign [Runs [list [expr {1 / 12.0}] 0] [list [expr {-1 / 12e3}] 0] \
            [list [expr {1e3 / 12.0}] 0] [list [expr {11 / 12.0}] 0]] voltage current
        lindex [dict get [tian $voltage $current] gain] 0
    } -match digits -result {5.0000000 0.0000000}

    # The same with a source of 1 kohm (1 + j): V1 = (12 - j) / 145,
    # I1 = -V1 / 1 kohm, V2 = 1 kohm (13 + 11j) / 145, I2 = 11 (12 - j) / 145,
    # and T = 10 / (2 + j) = 4 - 2j. A conjugated product gives 4 + 2j.
    test loop-1.2 {the combination keeps the sign of the imaginary part} -body {
        lassign [Runs [list [expr {12 / 145.0}] [expr {-1 / 145.0}]] \
            [list [expr {-12 / 145e3}] [expr {1 / 145e3}]] \
            [list [expr {13e3 / 145.0}] [expr {11e3 / 145.0}]] \
            [list [expr {132 / 145.0}] [expr {-11 / 145.0}]]] voltage current
        lindex [dict get [tian $voltage $current] gain] 0
    } -match digits -result {4.0000000 -2.0000000}

    # Known loops from ngspice

    # T = 10 / ((1 + jf/10 MHz) (1 + jf/70 MHz)) has |T| = 10 / (sqrt(50) sqrt(2))
    # = 1 at exactly 70 MHz, where the phase is -atan(7) - 45 = -126.870 degrees.
    test loop-2.1 {a two-pole loop crosses at 70 MHz with 53.13 degrees of margin} -body {
        Measured two_pole
    } -match digits -result {70.00 53.13 20.000 1000.0}

    # Three poles at 10 MHz and T0 = 1 / cos(70 deg)^3 cross at 10 MHz tan(70 deg)
    # = 27.475 MHz with a phase of -210 degrees. A phase taken without
    # unwrapping would read +150 degrees there and a margin of 330.
    test loop-2.2 {a three-pole loop past -180 degrees has a margin of -30 degrees} -body {
        Measured three_pole
    } -match digits -result {27.47 -30.00 27.957 1000.0}

    # Loops that give no margin

    test loop-3.1 {a loop below unity everywhere fails} -body {
        Measured low
    } -returnCodes error -match glob -result {*never crosses unity (-6.0 dB at 1000 Hz*}

    test loop-3.2 {a loop above unity over the whole sweep fails} -body {
        Measured high
    } -returnCodes error -match glob -result {*never crosses unity (20.0 dB at 1000 Hz*}

    test loop-3.3 {a band-pass loop that crosses unity twice fails} -body {
        Measured band_pass
    } -returnCodes error -match glob -result {*crosses unity 2 times*}

    test loop-3.4 {a resonance that lifts the gain back over unity fails} -body {
        Measured peaked
    } -returnCodes error -match glob -result {*crosses unity 3 times*}

    test loop-3.5 {positive feedback at the lowest frequency fails} -body {
        Measured positive
    } -returnCodes error -match glob -result {*phase is 180.0 degrees at 1000 Hz, so the feedback is not negative*}

    test loop-3.6 {a gain that rises through unity fails} -body {
        margins {1e3 1e4 1e5} {{0.5 0} {2.0 0} {4.0 0}}
    } -returnCodes error -match glob -result {*rises through unity near 1000 Hz*}

    test loop-3.7 {a phase step too large to unwrap fails} -body {
        margins {1e3 1e4 1e5} {{10 0} {-0.1 -0.01} {-0.01 0.001}}
    } -returnCodes error -match glob -result {*moves by -174.3 degrees from 1000 to 10000 Hz*}

    # Input

    variable grid [file join $cases grid_voltage.data]

    # At 1 kHz the two poles leave T = 10 (1 - j 1.143e-4)
    test loop-4.1 {the first rows of the two-pole runs read back to T0 = 10} -body {
        set loop [tian [read_run $grid] [read_run [file join $cases grid_current.data]]]
        list [llength [dict get $loop freqs]] {*}[lindex [dict get $loop gain] 0]
    } -match digits -result {4 10.0000 -0.00114}

    test loop-4.2 {runs on different frequencies fail} -body {
        tian [read_run $grid] [read_run [file join $cases shifted_current.data]]
    } -returnCodes error -match glob -result {*are not on the same frequencies}

    test loop-4.3 {a garbled number fails} -body {
        read_run [file join $cases garbled_voltage.data]
    } -returnCodes error -match glob -result {*line 3, driver.re, "-9.5454545x5e-01" is not a number}

    test loop-4.4 {a run without the probe current fails} -body {
        read_run [file join $cases no_current.data]
    } -returnCodes error -match glob -result {*no complex column current*}

    test loop-4.5 {a probe current written as a real column fails} -body {
        read_run [file join $cases real_current.data]
    } -returnCodes error -match glob -result {*current in * is a real column}

    test loop-4.6 {a missing file fails} -body {
        read_run [file join $cases absent.data]
    } -returnCodes error -match glob -result {read_run: read_table: no file *absent.data}

    test loop-4.7 {swapped runs fail on the injection} -body {
        tian [read_run [file join $cases grid_current.data]] [read_run $grid]
    } -returnCodes error -match glob -result {*grid_current.data holds 0 +0j across the probe at 1000 Hz, not 1}

    test loop-4.8 {malformed gain lists fail} -body {
        set messages {}
        foreach {freqs gain} {
            {1e3 1e4} {{2 0} {0.5 0}}
            {1e3 1e4 1e5} {{2 0} {0.5 0}}
            {1e3 1e3 1e5} {{2 0} {1 0} {0.5 0}}
            {1e3 1e4 1e5} {{2 0} {0 0} {0.5 0}}
            {1e3 1e4 1e5} {{2 0} {1 nan} {0.5 0}}
            {1e3 -1e4 1e5} {{2 0} {1 0} {0.5 0}}
        } {
            catch {margins $freqs $gain} message
            regexp {at least 3|2 gain values|not increasing|is zero|not a pair|not a positive} $message found
            lappend messages $found
        }
        join $messages ,
    } -result {at least 3,2 gain values,not increasing,is zero,not a pair,not a positive}

    cleanupTests
}
namespace delete ::bitra::loop::test
