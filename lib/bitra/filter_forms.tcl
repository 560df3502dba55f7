# Closed forms of "Miniaturized Resonator and Bandpass Filter for Silicon-Based
# Monolithic Microwave and Millimeter-Wave Integrated Circuits", Section II.B and II.C

package require Tcl 8.6
package provide bitra::filter_forms 1.0

namespace eval bitra::filter_forms {
    variable pi [expr {acos(-1.0)}]
}

proc bitra::filter_forms::zero_hz {c2 l1 l2} {
    variable pi
    expr {sqrt(2.0/($c2*($l1 + $l2)))/(2.0*$pi)}
}

proc bitra::filter_forms::inductance_for_zero {zero_hz c2} {
    variable pi
    set w [expr {2.0*$pi*$zero_hz}]
    expr {2.0/($w*$w*$c2)}
}

proc bitra::filter_forms::capacitance_for_zero {zero_hz l} {
    variable pi
    set w [expr {2.0*$pi*$zero_hz}]
    expr {2.0/($w*$w*$l)}
}

# Odd-mode susceptance of eq. (19), with ct = C1 + Cpa
proc bitra::filter_forms::odd_susceptance {f ct c2 l1 l2} {
    variable pi
    set w [expr {2.0*$pi*$f}]
    expr {$w*$ct - 2.0/($w*$l1) + $w*$c2/(1.0 - $w*$w*$l2*$c2/2.0)}
}

# Passband by the lower root of eq. (19): (t/4) x^2 - s x + 1 = 0 in x = w^2
proc bitra::filter_forms::passband_hz {ct c2 l1 l2} {
    variable pi
    set s [expr {($ct*$l1 + ($l1 + $l2)*$c2)/2.0}]
    set t [expr {$l1*$l2*$c2*$ct}]
    set discriminant [expr {$s*$s - $t}]
    if {$t <= 0.0 || $discriminant < 0.0} {
        return -code error "eq. (19) has no real passband root"
    }
    set x [expr {2.0*($s - sqrt($discriminant))/$t}]
    expr {sqrt($x)/(2.0*$pi)}
}

# Eq. (13), and its weak-coupling inverse
proc bitra::filter_forms::cpa_from_cp {cp f y0} {
    variable pi
    set q [expr {2.0*$pi*$f*$cp/$y0}]
    expr {$cp/(1.0 + $q*$q)}
}

proc bitra::filter_forms::cp_from_cpa {cpa f y0} {
    variable pi
    set k [expr {pow(2.0*$pi*$f/$y0, 2)*$cpa}]
    set discriminant [expr {1.0 - 4.0*$k*$cpa}]
    if {$cpa <= 0.0 || $discriminant < 0.0} {
        return -code error "eq. (13) cannot give Cpa = [format %.2f [expr {$cpa*1e15}]] fF"
    }
    expr {(1.0 - sqrt($discriminant))/(2.0*$k)}
}
