# Matching to the written digits, for tcltest's customMatch
#
# A number written with a point or an exponent matches anything within half a
# unit of its last digit (2.125 takes 2.1245 to 2.1255). Every other word,
# integers included, must match exactly. Lists match element by element,
# nested lists too.

namespace eval ::bitra::digits {}

proc ::bitra::digits::match {expected actual} {
    if {[catch {llength $expected} count] || [catch {llength $actual} other]} {
        return [string equal $expected $actual]
    }
    if {$count != $other} {
        return 0
    }
    if {$count == 1 && [lindex $expected 0] eq $expected && [lindex $actual 0] eq $actual} {
        return [Word $expected $actual]
    }
    foreach want $expected got $actual {
        if {![match $want $got]} {
            return 0
        }
    }
    return 1
}

proc ::bitra::digits::Word {expected actual} {
    set pattern {^[-+]?[0-9]*(?:\.([0-9]*))?(?:[eE]([-+]?[0-9]+))?$}
    if {![regexp $pattern $expected -> decimals exponent]
            || ![regexp {[.eE]} $expected]
            || ![string is double -strict $actual]} {
        return [string equal $expected $actual]
    }
    if {$exponent eq ""} {
        set exponent 0
    }
    set step [expr {0.5 * 10.0 ** ($exponent - [string length $decimals])}]
    return [expr {abs($actual - $expected) <= $step * (1.0 + 1e-9)}]
}
