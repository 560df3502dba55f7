# Tests of the upper-mode margin of bitra::measure

package require tcltest 2.5
set library [file normalize [file join [file dirname [info script]] .. lib]]
if {$library ni $::auto_path} {
    lappend ::auto_path $library
}
package require bitra::measure 1.0

namespace eval ::bitra::measure::upper_mode_test {
    namespace import ::tcltest::* ::bitra::measure::*

    # Records on the sparam bench's 0.5 GHz grid from 1 to 110 GHz
    proc Grid {{stop 110.0}} {
        set freqs {}
        for {set step 0} {1.0 + 0.5 * $step <= $stop} {incr step} {
            lappend freqs [expr {1.0 + 0.5 * $step}]
        }
        return $freqs
    }

    # The upper envelope of parabolic humps {centre level curvature} over a
    # floor. Each peak's neighbours lie on its own parabola, so the fitted
    # level and place are exact.
    proc Humps {freqs humps {floor -10.0}} {
        set values {}
        foreach freq $freqs {
            set value $floor
            foreach hump $humps {
                lassign $hump centre level curvature
                set value [expr {max($value, $level - $curvature * ($freq - $centre) ** 2)}]
            }
            lappend values $value
        }
        return $values
    }

    proc Round {result} {
        dict map {key value} $result {format %.4f $value}
    }

    # Data file of the sparam bench, S21 at a phase of 30 degrees and the
    # other parameters small
    proc DataFile {name freqs s21_db} {
        set lines [list "frequency s_1_1 s_1_1 s_1_2 s_1_2 s_2_1 s_2_1 s_2_2 s_2_2"]
        foreach freq $freqs level $s21_db {
            set magnitude [expr {10.0 ** ($level / 20.0)}]
            lappend lines [format "%.10e 0.1 0.0 0.001 0.0 %.10e %.10e 0.2 0.0" [expr {$freq * 1e9}] \
                [expr {$magnitude * cos(acos(-1) / 6.0)}] [expr {$magnitude * sin(acos(-1) / 6.0)}]]
        }
        makeFile [join $lines \n] $name
    }

    set grid [Grid]

    # Two maxima

    test upper_mode-1.1 {the mode above the main peak} -body {
        Round [upper_mode $grid [Humps $grid {{38.2 22.0 0.7} {45.3 20.5 0.9}}] 38.25]
    } -result {main_ghz 38.2000 main_db 22.0000 mode 1.0000 mode_ghz 45.3000 mode_db 20.5000 margin_db 1.5000}

    test upper_mode-1.2 {the other maximum below the main peak in frequency} -body {
        Round [upper_mode $grid [Humps $grid {{36.1 19.0 0.8} {42.3 21.4 0.6}}] 42.2]
    } -result {main_ghz 42.3000 main_db 21.4000 mode 1.0000 mode_ghz 36.1000 mode_db 19.0000 margin_db 2.4000}

    test upper_mode-1.3 {a mode higher than the main peak gives a negative margin} -body {
        Round [upper_mode $grid [Humps $grid {{38.2 20.0 0.7} {45.3 21.2 0.9}}] 38.1]
    } -result {main_ghz 38.2000 main_db 20.0000 mode 1.0000 mode_ghz 45.3000 mode_db 21.2000 margin_db -1.2000}

    test upper_mode-1.4 {the main peak is the maximum nearest the centre, not the highest} -body {
        Round [upper_mode $grid [Humps $grid {{38.2 20.0 0.7} {45.3 21.2 0.9}}] 44.0]
    } -result {main_ghz 45.3000 main_db 21.2000 mode 1.0000 mode_ghz 38.2000 mode_db 20.0000 margin_db 1.2000}

    test upper_mode-1.5 {of two other maxima the higher counts, the higher one last} -body {
        Round [upper_mode $grid [Humps $grid {{33.0 17.0 1.0} {40.0 22.0 0.7} {47.0 19.5 1.0}}] 40.0]
    } -result {main_ghz 40.0000 main_db 22.0000 mode 1.0000 mode_ghz 47.0000 mode_db 19.5000 margin_db 2.5000}

    test upper_mode-1.6 {of two other maxima the higher counts, the higher one first} -body {
        Round [upper_mode $grid [Humps $grid {{33.0 19.5 1.0} {40.0 22.0 0.7} {47.0 17.0 1.0}}] 40.0]
    } -result {main_ghz 40.0000 main_db 22.0000 mode 1.0000 mode_ghz 33.0000 mode_db 19.5000 margin_db 2.5000}

    test upper_mode-1.7 {a flat top is one maximum at its middle} -body {
        set values [Humps $grid {{38.0 22.0 0.7} {46.0 20.0 0.9}}]
        foreach index [lsearch -all -real -exact $grid 46.0] {
            lset values $index-1 20.0
            lset values $index+1 20.0
        }
        Round [upper_mode $grid $values 38.0]
    } -result {main_ghz 38.0000 main_db 22.0000 mode 1.0000 mode_ghz 46.0000 mode_db 20.0000 margin_db 2.0000}

    # No upper mode

    test upper_mode-2.1 {one maximum has no upper mode and no margin} -body {
        Round [upper_mode $grid [Humps $grid {{41.7 21.5 0.5}}] 41.6]
    } -result {main_ghz 41.7000 main_db 21.5000 mode 0.0000}

    test upper_mode-2.2 {a shoulder on the upper flank is no maximum} -body {
        # the flank falls 2 dB/GHz, then 0.02 dB/GHz from 44 to 47 GHz, then 2 dB/GHz again
        set values {}
        foreach freq $grid level [Humps $grid {{40.0 22.0 0.7}}] {
            if {$freq > 42.0} {
                set level [expr {19.2 - 2.0 * (min($freq, 44.0) - 42.0) - 0.02 * (min(max($freq, 44.0), 47.0) - 44.0)
                    - 2.0 * (max($freq, 47.0) - 47.0)}]
            }
            lappend values $level
        }
        set result [upper_mode $grid $values 40.0]
        list [dict get $result mode] [dict exists $result margin_db] [format %.4f [dict get $result main_db]]
    } -result {0 0 22.0000}

    test upper_mode-2.3 {the same shoulder with one point 0.04 dB up is a maximum} -body {
        set values {}
        foreach freq $grid level [Humps $grid {{40.0 22.0 0.7}}] {
            if {$freq > 42.0} {
                set level [expr {19.2 - 2.0 * (min($freq, 44.0) - 42.0) - 0.02 * (min(max($freq, 44.0), 47.0) - 44.0)
                    - 2.0 * (max($freq, 47.0) - 47.0)}]
            }
            if {$freq == 45.5} {
                set level [expr {$level + 0.04}]
            }
            lappend values $level
        }
        set result [upper_mode $grid $values 40.0]
        list [dict get $result mode] [format %.2f [dict get $result margin_db]]
    } -result {1 6.79}

    test upper_mode-2.4 {S21 still rising at the band's upper edge makes no maximum there} -body {
        set values [Humps $grid {{40.0 22.0 0.7} {64.0 24.0 0.2}}]
        Round [upper_mode $grid $values 40.0]
    } -result {main_ghz 40.0000 main_db 22.0000 mode 0.0000}

    test upper_mode-2.5 {S21 falling from the band's lower edge makes no maximum there} -body {
        set values [Humps $grid {{20.0 30.0 0.05} {40.0 22.0 0.7}}]
        Round [upper_mode $grid $values 40.0]
    } -result {main_ghz 40.0000 main_db 22.0000 mode 0.0000}

    test upper_mode-2.6 {a maximum outside 30 to 60 GHz is not counted} -body {
        Round [upper_mode $grid [Humps $grid {{40.0 22.0 0.7} {70.0 21.0 0.7}}] 40.0]
    } -result {main_ghz 40.0000 main_db 22.0000 mode 0.0000}

    # Refused records

    test upper_mode-3.1 {a record that stops short of 60 GHz fails} -body {
        set freqs [Grid 55.0]
        upper_mode $freqs [Humps $freqs {{40.0 22.0 0.7}}] 40.0
    } -returnCodes error -match glob -result {upper_mode: the record runs from 1.0 to 55.0 GHz, short of 30.0 to 60.0 GHz}

    test upper_mode-3.2 {no maximum in the band fails} -body {
        upper_mode $grid [Humps $grid {{20.0 22.0 0.05}}] 40.0
    } -returnCodes error -result {upper_mode: S21 has no local maximum from 30.0 to 60.0 GHz}

    test upper_mode-3.3 {a centre outside the band fails} -body {
        upper_mode $grid [Humps $grid {{40.0 22.0 0.7}}] 64.0
    } -returnCodes error -result {upper_mode: centre 64.0 GHz lies outside 30.0 to 60.0 GHz}

    test upper_mode-3.4 {unequal lengths fail} -body {
        upper_mode $grid [lrange [Humps $grid {{40.0 22.0 0.7}}] 1 end] 40.0
    } -returnCodes error -result {upper_mode: 219 abscissae but 218 values}

    # Data files

    test upper_mode-4.1 {a data file gives the margin of its S21} -body {
        set path [DataFile two_modes.data $grid [Humps $grid {{38.2 22.0 0.7} {45.3 20.5 0.9}}]]
        Round [upper_mode_file $path 38.25]
    } -cleanup {
        removeFile two_modes.data
    } -result {main_ghz 38.2000 main_db 22.0000 mode 1.0000 mode_ghz 45.3000 mode_db 20.5000 margin_db 1.5000}

    test upper_mode-4.2 {a garbled data file fails} -body {
        set path [DataFile garbled.data $grid [Humps $grid {{40.0 22.0 0.7}}]]
        set channel [open $path r]
        set lines [split [read $channel] \n]
        close $channel
        lset lines 90 [string map {e+10 x+10} [lindex $lines 90]]
        makeFile [join $lines \n] garbled.data
        upper_mode_file $path 40.0
    } -cleanup {
        removeFile garbled.data
    } -returnCodes error -match glob -result {read_table: * line 91, frequency, "*x+10" is not a number}

    test upper_mode-4.3 {a data file cut off at 50 GHz fails} -body {
        set freqs [Grid 50.0]
        upper_mode_file [DataFile short.data $freqs [Humps $freqs {{40.0 22.0 0.7}}]] 40.0
    } -cleanup {
        removeFile short.data
    } -returnCodes error -match glob -result {upper_mode: the record runs from 1.0 to 50.0 GHz, short of 30.0 to 60.0 GHz}

    test upper_mode-4.4 {a data file without S21 fails} -body {
        set path [makeFile "frequency s_1_1 s_1_1\n1e9 0.1 0.0\n2e9 0.1 0.0\n" no_s21.data]
        upper_mode_file $path 40.0
    } -cleanup {
        removeFile no_s21.data
    } -returnCodes error -match glob -result {complex_column: no complex column s_2_1 in *}

    test upper_mode-4.5 {a missing data file fails} -body {
        upper_mode_file [file join [temporaryDirectory] no_such.data] 40.0
    } -returnCodes error -match glob -result {read_table: no file *no_such.data}

    cleanupTests
}
namespace delete ::bitra::measure::upper_mode_test
