# Element values of the BITRA model from measured admittances at one frequency

package require Tcl 8.6
package require bitra::network 1.0
package require bitra::measure 1.0
package require math::linearalgebra
package provide bitra::model 1.0

namespace eval bitra::model {
    namespace export shunt transadmittance inductor transconductance compression iip3_dbm tone_dbm \
        tone_emf tone_plan tone_products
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

# Compression of a stage from its DC transfer
# The collector current against the base-emitter voltage is fitted by a
# quintic about the bias point, so that the fourth and fifth orders do not
# leak into the third. tanh(x) gives a third-order term of -x^3/3, so a tanh
# limit of imax has the same intercept in collector current as the fitted
# curve when imax = a1 * sqrt(|a1 / a3| / 3). An exponential gives
# imax = sqrt(2) * Ic.
proc bitra::model::compression {vbe ic bias} {
    if {[catch {llength $vbe} count] || [catch {llength $ic} other] || $count != $other} {
        Fail compression "the voltages and currents are not lists of one length"
    }
    if {$count < 9} {
        Fail compression "needs at least 9 points, got $count"
    }
    foreach what {vbe ic bias} {
        foreach value [set $what] {
            if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
                Fail compression "$what '$value' is not a number"
            }
        }
    }
    set previous ""
    foreach v $vbe i $ic {
        if {$previous ne "" && (!($v > [lindex $previous 0]) || !($i > [lindex $previous 1]))} {
            Fail compression "the current does not rise with the voltage at $v V"
        }
        set previous [list $v $i]
    }
    set span 0.0
    foreach v $vbe {
        set span [expr {max($span, abs($v - $bias))}]
    }
    if {!($span > 0)} {
        Fail compression "the sweep has no width"
    }

    # Least squares in x = (vbe - bias) / span, columns 1, x, ... x^5
    set rows {}
    foreach v $vbe {
        set x [expr {($v - $bias) / $span}]
        set row {}
        for {set power 0} {$power < 6} {incr power} {
            lappend row [expr {pow($x, $power)}]
        }
        lappend rows $row
    }
    set fit [math::linearalgebra::leastSquaresSVD $rows $ic]
    for {set power 0} {$power < 6} {incr power} {
        set coefficient($power) [lindex $fit $power]
    }

    set a1 [expr {$coefficient(1) / $span}]
    set a3 [expr {$coefficient(3) / pow($span, 3)}]
    if {!($a1 > 0)} {
        Fail compression "the fitted transconductance $a1 S is not positive"
    }
    if {$a3 == 0} {
        Fail compression "the fitted curve has no third-order term"
    }
    dict create current $coefficient(0) a1 $a1 a3 $a3 imax [expr {$a1 * sqrt(abs($a1 / $a3) / 3.0)}]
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

# EMF amplitude of a source of ohms that makes dbm available
proc bitra::model::tone_emf {dbm ohms} {
    if {![string is double -strict $dbm]} {
        Fail tone_emf "level '$dbm' is not a number"
    }
    if {!([string is double -strict $ohms] && $ohms > 0)} {
        Fail tone_emf "resistance '$ohms' is not positive"
    }
    expr {sqrt(8.0 * $ohms * 1e-3 * pow(10.0, $dbm / 10.0))}
}

# Two-tone plan at a centre frequency
# The tones lie on a 100 MHz grid either side of the centre, so a 10 ns window
# after 20 ns of settling holds whole periods of both tones and both
# third-order products. The model bench and the transistors' two-tone share it.
proc bitra::model::tone_plan {centre_hz} {
    if {![string is double -strict $centre_hz] || !($centre_hz > 0)} {
        Fail tone_plan "centre '$centre_hz' is not a positive frequency"
    }
    set spacing 100e6
    set low [expr {floor($centre_hz / $spacing) * $spacing}]
    dict create spacing $spacing low $low high [expr {$low + $spacing}] \
        settle 20e-9 span [expr {1.0 / $spacing}]
}

# Amplitudes of the lower tone, the upper tone and both third-order products
# over the plan's window from start
proc bitra::model::tone_products {times values plan start} {
    dict with plan {}
    set periods [expr {round($low / $spacing)}]
    dict create \
        tone_low [bitra::measure::tone_amplitude $times $values $low $start $periods] \
        tone_high [bitra::measure::tone_amplitude $times $values $high $start [expr {$periods + 1}]] \
        im3_low [bitra::measure::tone_amplitude $times $values [expr {$low - $spacing}] $start [expr {$periods - 1}]] \
        im3_high [bitra::measure::tone_amplitude $times $values [expr {$high + $spacing}] $start [expr {$periods + 2}]]
}
