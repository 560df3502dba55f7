# Two-tone intercept from a sweep of input levels

package require Tcl 8.6
package provide bitra::intermod 1.0

namespace eval bitra::intermod {
    namespace export power_dbm fit intercept

    # Slopes that a weakly nonlinear stage gives, with room for the fit
    variable tone_slopes {0.5 1.5}
    variable im3_slopes {2.0 4.0}

}

proc bitra::intermod::Fail {where message} {
    return -code error -level 2 -errorcode [list BITRA INTERMOD $where] "bitra::intermod::$where: $message"
}

proc bitra::intermod::Numbers {where what values} {
    if {[catch {llength $values} count]} {
        Fail $where "$what is not a list"
    }
    set checked {}
    foreach token $values {
        if {[scan $token %g%c value extra] != 1 || !(abs($value) < Inf)} {
            Fail $where "$what holds \"$token\", which is not a finite number"
        }
        lappend checked $value
    }
    return $checked
}

# Power of a sinusoid of amplitude volts into a load of ohms
proc bitra::intermod::power_dbm {volts ohms} {
    lassign [Numbers power_dbm "the amplitude and load" [list $volts $ohms]] volts ohms
    if {!($volts > 0)} {
        Fail power_dbm "amplitude $volts V is not positive"
    }
    if {!($ohms > 0)} {
        Fail power_dbm "load $ohms ohm is not positive"
    }
    expr {10.0 * log10($volts * $volts / (2.0 * $ohms) / 1e-3)}
}

# Least-squares line through the points, as a dict of slope and offset
proc bitra::intermod::fit {xs ys} {
    set xs [Numbers fit abscissae $xs]
    set ys [Numbers fit values $ys]
    if {[llength $xs] != [llength $ys]} {
        Fail fit "[llength $xs] abscissae but [llength $ys] values"
    }
    set count [llength $xs]
    if {$count < 2} {
        Fail fit "needs at least two points, got $count"
    }
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0} {
        Fail fit "every abscissa is $mean_x, so no line can be fitted"
    }
    set slope [expr {$sxy / $sxx}]
    set worst 0.0
    foreach x $xs y $ys {
        set worst [expr {max($worst, abs($y - $mean_y - $slope * ($x - $mean_x)))}]
    }
    dict create slope $slope offset [expr {$mean_y - $slope * $mean_x}] residual $worst
}

# Input intercept of the output tone and the worse third-order product
# Every list is in dBm and holds one entry a level. The levels must rise,
# and each slope must lie in its window, because two lines that are not
# near 1 and 3 cross at a point that is no intercept.
proc bitra::intermod::intercept {levels tones lows highs} {
    variable tone_slopes
    variable im3_slopes
    set levels [Numbers intercept "the input levels" $levels]
    set tones [Numbers intercept "the output tones" $tones]
    set lows [Numbers intercept "the lower products" $lows]
    set highs [Numbers intercept "the upper products" $highs]
    set count [llength $levels]
    if {$count < 2} {
        Fail intercept "needs at least two input levels, got $count"
    }
    foreach what {tones lows highs} {
        if {[llength [set $what]] != $count} {
            Fail intercept "$count input levels but [llength [set $what]] $what"
        }
    }
    set previous [lindex $levels 0]
    foreach level [lrange $levels 1 end] {
        if {!($level > $previous)} {
            Fail intercept "input levels do not rise ($previous then $level dBm)"
        }
        set previous $level
    }

    set worst {}
    foreach tone $tones low $lows high $highs {
        set product [expr {max($low, $high)}]
        if {!($product < $tone)} {
            Fail intercept "a third-order product at $product dBm is not below its tone at $tone dBm"
        }
        lappend worst $product
    }

    set tone_line [fit $levels $tones]
    set im3_line [fit $levels $worst]
    foreach name {tone im3} {
        set slope [dict get [set ${name}_line] slope]
        lassign [set ${name}_slopes] least most
        if {!($slope >= $least && $slope <= $most)} {
            Fail intercept [format "the %s slope %.3f lies outside %g to %g" \
                [expr {$name eq "tone" ? "output tone" : "third-order"}] $slope $least $most]
        }
    }

    set input [expr {([dict get $tone_line offset] - [dict get $im3_line offset]) \
        / ([dict get $im3_line slope] - [dict get $tone_line slope])}]
    dict create iip3_dbm $input \
        oip3_dbm [expr {[dict get $tone_line offset] + [dict get $tone_line slope] * $input}] \
        tone_slope [dict get $tone_line slope] im3_slope [dict get $im3_line slope] \
        tone_residual [dict get $tone_line residual] im3_residual [dict get $im3_line residual] \
        worst $worst
}
