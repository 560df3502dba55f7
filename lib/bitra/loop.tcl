# Loop gain, crossover and phase margin from a Tian probe

package require Tcl 8.6
package require bitra::measure 1.0
package provide bitra::loop 1.0

namespace eval bitra::loop {
    namespace export read_run tian margins measure

    variable degrees [expr {180.0 / acos(-1)}]
}

proc bitra::loop::Fail {where message} {
    return -code error -level 2 -errorcode [list BITRA LOOP $where] "$where: $message"
}

# Decimal only, so that "nan", "inf" and stray words are refused
proc bitra::loop::Finite {token} {
    expr {[scan $token %g%c value extra] == 1 && abs($value) < Inf}
}

# Probe runs
#
# The probe breaks the loop between a driving node and the node it loads: a
# voltage source from the load side (+) to the driving side, and a current
# source from ground into the load side. The voltage run sets the voltage
# source to 1 and the current source to 0, the current run the other way
# round. Each run is one wrdata table with the frequency and three complex
# vectors: load and driver (the node voltages either side of the source) and
# current (the current through the source from the load side to the driving
# side, which is ngspice's i() of a source written load node first).

proc bitra::loop::read_run {path} {
    if {[catch {bitra::measure::read_table $path} table]} {
        Fail read_run $table
    }
    set run [dict create path $path]
    if {[catch {
        dict set run freqs [bitra::measure::column $table frequency]
        foreach name {load driver current} {
            dict set run $name [bitra::measure::complex_column $table $name]
        }
    } message]} {
        Fail read_run $message
    }
    return $run
}

# The source's own voltage, load minus driver, must be the run's injection.
# This catches swapped runs and a source that was never switched.
proc bitra::loop::Injection {where run expected} {
    foreach freq [dict get $run freqs] load [dict get $run load] driver [dict get $run driver] {
        lassign $load load_re load_im
        lassign $driver driver_re driver_im
        set scale [expr {max(1.0, hypot($load_re, $load_im), hypot($driver_re, $driver_im))}]
        set error [expr {hypot($load_re - $driver_re - $expected, $load_im - $driver_im)}]
        if {$error > 1e-6 * $scale} {
            Fail $where [format "%s holds %.6g %+.6gj across the probe at %g Hz, not %g" \
                [dict get $run path] [expr {$load_re - $driver_re}] [expr {$load_im - $driver_im}] $freq $expected]
        }
    }
}

# Tian's combination of the two runs, from "Striving for Small-Signal
# Stability" (Tian, Visvanathan, Hantgan and Kundert), the section on the
# loop gain at a single point. With V the load voltage and I the probe
# current, 1 the voltage run and 2 the current run:
#
#   D = 2 (I1 V2 - V1 I2) + V1 + I2,  T = D / (1 - D)
#
# T is the return ratio, positive where the feedback is negative.
proc bitra::loop::tian {voltage current} {
    foreach run [list $voltage $current] {
        foreach key {path freqs load driver current} {
            if {[catch {dict get $run $key}]} {
                Fail tian "a run must come from read_run, and this one has no $key"
            }
        }
    }
    set freqs [dict get $voltage freqs]
    set count [llength $freqs]
    if {[dict get $current freqs] ne $freqs} {
        Fail tian "[dict get $voltage path] and [dict get $current path] are not on the same frequencies"
    }
    foreach run [list $voltage $current] {
        foreach name {load driver current} {
            if {[llength [dict get $run $name]] != $count} {
                Fail tian "[dict get $run path] holds [llength [dict get $run $name]] values of $name for $count frequencies"
            }
        }
    }
    Injection tian $voltage 1.0
    Injection tian $current 0.0

    set gain {}
    foreach freq $freqs v1 [dict get $voltage load] i1 [dict get $voltage current] \
            v2 [dict get $current load] i2 [dict get $current current] {
        lassign $v1 a b
        lassign $i1 c d
        lassign $v2 e f
        lassign $i2 g h
        set cross_re [expr {($c * $e - $d * $f) - ($a * $g - $b * $h)}]
        set cross_im [expr {($c * $f + $d * $e) - ($a * $h + $b * $g)}]
        set d_re [expr {2.0 * $cross_re + $a + $g}]
        set d_im [expr {2.0 * $cross_im + $b + $h}]
        set rest_re [expr {1.0 - $d_re}]
        set rest_im [expr {-$d_im}]
        set norm [expr {$rest_re * $rest_re + $rest_im * $rest_im}]
        if {$norm == 0} {
            Fail tian "the loop gain is infinite at $freq Hz"
        }
        lappend gain [list [expr {($d_re * $rest_re + $d_im * $rest_im) / $norm}] \
            [expr {($d_im * $rest_re - $d_re * $rest_im) / $norm}]]
    }
    dict create freqs $freqs gain $gain
}

# Crossover and phase margin
#
# The phase is unwrapped from the lowest frequency, which must see negative
# feedback (a phase within 90 degrees of zero). The gain must cross unity
# exactly once, going down, and the crossover and the phase there are
# interpolated linearly in log frequency. A step of more than 90 degrees
# between samples fails, because the sweep is then too coarse to tell which
# way the phase went.
proc bitra::loop::margins {freqs gain} {
    variable degrees
    if {[catch {llength $freqs} count] || [catch {llength $gain} pairs]} {
        Fail margins "frequencies and gain must be lists"
    }
    if {$count < 3} {
        Fail margins "needs at least 3 frequencies, got $count"
    }
    if {$pairs != $count} {
        Fail margins "$pairs gain values for $count frequencies"
    }

    set logs {}
    set levels {}
    set phases {}
    set previous ""
    set index 0
    foreach freq $freqs value $gain {
        if {![Finite $freq] || $freq <= 0} {
            Fail margins "frequency \"$freq\" at index $index is not a positive number"
        }
        if {$previous ne "" && $freq <= $previous} {
            Fail margins "frequencies not increasing at index $index ($previous then $freq)"
        }
        if {[catch {llength $value} size] || $size != 2
                || ![Finite [lindex $value 0]] || ![Finite [lindex $value 1]]} {
            Fail margins "gain \"$value\" at $freq Hz is not a pair {re im}"
        }
        lassign $value re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0} {
            Fail margins "the gain is zero at $freq Hz"
        }
        set wrapped [expr {$degrees * atan2($im, $re)}]
        if {$previous eq ""} {
            set phase $wrapped
        } else {
            set step [expr {$wrapped - $before}]
            set step [expr {$step - 360.0 * round($step / 360.0)}]
            if {abs($step) > 90.0} {
                Fail margins [format "the phase moves by %.1f degrees from %g to %g Hz, too far to unwrap" \
                    $step $previous $freq]
            }
            set phase [expr {[lindex $phases end] + $step}]
        }
        lappend logs [expr {log10($freq)}]
        lappend levels [expr {20.0 * log10($magnitude)}]
        lappend phases $phase
        set before $wrapped
        set previous $freq
        incr index
    }

    set low [lindex $phases 0]
    if {abs($low) >= 90.0} {
        Fail margins [format "the phase is %.1f degrees at %g Hz, so the feedback is not negative there" \
            $low [lindex $freqs 0]]
    }

    set crossings {}
    for {set index 0} {$index < $count - 1} {incr index} {
        if {([lindex $levels $index] >= 0) != ([lindex $levels $index+1] >= 0)} {
            lappend crossings $index
        }
    }
    set span [format "%.1f dB at %g Hz to %.1f dB at %g Hz" \
        [lindex $levels 0] [lindex $freqs 0] [lindex $levels end] [lindex $freqs end]]
    if {![llength $crossings]} {
        Fail margins "the loop gain never crosses unity ($span)"
    }
    if {[llength $crossings] > 1} {
        set near {}
        foreach index $crossings {
            lappend near [format %g [lindex $freqs $index]]
        }
        Fail margins "the loop gain crosses unity [llength $crossings] times, near [join $near {, }] Hz ($span)"
    }
    set index [lindex $crossings 0]
    if {[lindex $levels $index] < 0} {
        Fail margins "the loop gain rises through unity near [format %g [lindex $freqs $index]] Hz ($span)"
    }

    lassign [lrange $levels $index $index+1] above below
    set fraction [expr {$above / ($above - $below)}]
    lassign [lrange $logs $index $index+1] log_above log_below
    lassign [lrange $phases $index $index+1] phase_above phase_below
    set phase [expr {$phase_above + $fraction * ($phase_below - $phase_above)}]
    dict create crossover_hz [expr {10.0 ** ($log_above + $fraction * ($log_below - $log_above))}] \
        phase_margin_deg [expr {180.0 + $phase}] \
        low_gain_db [lindex $levels 0] low_freq_hz [lindex $freqs 0]
}

# Both runs' files to the margins
proc bitra::loop::measure {voltage_path current_path} {
    set loop [tian [read_run $voltage_path] [read_run $current_path]]
    margins [dict get $loop freqs] [dict get $loop gain]
}
