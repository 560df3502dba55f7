# Element values of the BITRA model from measured admittances at one frequency

package require Tcl 8.6
package require bitra::network 1.0
package provide bitra::model 1.0

namespace eval bitra::model {
    namespace export shunt transadmittance inductor transconductance iip3_dbm tone_dbm
}

proc bitra::model::Fail {where message} {
    return -code error -errorcode {BITRA MODEL} "bitra::model::$where: $message"
}

proc bitra::model::Complex {where what z} {
    if {[llength $z] != 2} {
        Fail $where "$what '$z' is not a complex pair"
    }
    foreach part $z {
        if {![string is double -strict $part] || !(abs($part) < Inf)} {
            Fail $where "$what '$z' is not a finite complex pair"
        }
    }
    return $z
}

proc bitra::model::Omega {where freq} {
    if {![string is double -strict $freq] || !($freq > 0) || !($freq < Inf)} {
        Fail $where "frequency '$freq' is not a positive number"
    }
    expr {2.0 * acos(-1.0) * $freq}
}

# Admittance of a node or a branch as G in parallel with C
# G may come out negative for a branch. A negative C would make the model's
# transient unstable, so it fails.
proc bitra::model::shunt {y freq {what admittance}} {
    set omega [Omega shunt $freq]
    lassign [Complex shunt $what $y] g b
    set c [expr {$b / $omega}]
    if {$c < 0} {
        Fail shunt "$what $g + j$b S at $freq Hz is inductive"
    }
    dict create g $g c $c
}

# Transadmittance of a controlled source as G and C, either of any sign
proc bitra::model::transadmittance {y freq {what transadmittance}} {
    set omega [Omega transadmittance $freq]
    lassign [Complex transadmittance $what $y] g b
    dict create g $g c [expr {$b / $omega}]
}

# Series R-L from the impedance of an inductor
proc bitra::model::inductor {z freq {what inductor}} {
    set omega [Omega inductor $freq]
    lassign [Complex inductor $what $z] r x
    if {!($x > 0)} {
        Fail inductor "$what impedance $r + j$x ohm at $freq Hz is not inductive"
    }
    if {$r < 0} {
        Fail inductor "$what impedance $r + j$x ohm at $freq Hz has a negative resistance"
    }
    dict create r $r l [expr {$x / $omega}]
}

# Transconductance with its excess phase as a one-pole lag
# gm / (1 + j omega tau) equals the measured value at freq. A lead, or a lag
# past 80 degrees, is not a delayed transconductance and fails.
proc bitra::model::transconductance {y freq {what transconductance}} {
    set omega [Omega transconductance $freq]
    lassign [Complex transconductance $what $y] re im
    set magnitude [expr {hypot($re, $im)}]
    if {$magnitude == 0} {
        Fail transconductance "$what is zero"
    }
    set phase [expr {atan2($im, $re)}]
    set degrees [expr {$phase * 180.0 / acos(-1.0)}]
    if {$degrees > 0 || $degrees < -80} {
        Fail transconductance [format "%s has a phase of %.1f degrees at %g Hz" $what $degrees $freq]
    }
    set tau [expr {0.0 - tan($phase) / $omega}]
    dict create gm [expr {$magnitude * hypot(1.0, $omega * $tau)}] tau $tau
}

# Two-tone intercept
# The output tones and the third-order products fall with slopes 1 and 3, so
# the input intercept lies half their spacing in dB above the input level.
# Both products are given and the larger (worse) one is taken.
proc bitra::model::iip3_dbm {input_dbm fundamental intermod_low intermod_high} {
    foreach what {input_dbm fundamental intermod_low intermod_high} {
        set value [set $what]
        if {![string is double -strict $value] || !(abs($value) < Inf)} {
            Fail iip3_dbm "$what '$value' is not a number"
        }
    }
    foreach what {fundamental intermod_low intermod_high} {
        if {!([set $what] > 0)} {
            Fail iip3_dbm "$what amplitude [set $what] is not positive"
        }
    }
    set intermod [expr {max($intermod_low, $intermod_high)}]
    if {!($intermod < $fundamental)} {
        Fail iip3_dbm "the third-order product $intermod is not below the tone $fundamental"
    }
    expr {$input_dbm + 10.0 * log10($fundamental / $intermod)}
}

# Available power of a tone of EMF amplitude volts from a source of ohms
proc bitra::model::tone_dbm {volts ohms} {
    if {!([string is double -strict $volts] && $volts > 0)} {
        Fail tone_dbm "amplitude '$volts' is not positive"
    }
    if {!([string is double -strict $ohms] && $ohms > 0)} {
        Fail tone_dbm "resistance '$ohms' is not positive"
    }
    expr {10.0 * log10($volts * $volts / (8.0 * $ohms) / 1e-3)}
}
