# Bias of the whole macro: stage currents at typical, cascode headroom at slow_cold

package require tcltest 2.5
namespace eval ::bitra_bias_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    lappend ::auto_path [file join $root lib]
    package require bitra::bench 1.0

    variable folder [file join $root build bias]
    file mkdir $folder

    # Operating point of the macro at one corner. ngspice falls back to a
    # transient when the operating point fails, which would leave nodes
    # unsettled, so that fallback fails the test.
    proc operating_point {name process res hbt temp vdd vdig} {
        variable folder
        set lines [bitra::bench::kit_head "BITRA operating point at $name" $folder $process $res $hbt $temp $vdd $vdig]
        lappend lines {*}[bitra::bench::fixture] {*}[bitra::bench::code_sources] "rsource rf_in 0 50" "rload rf_out 0 50" \
            ".control" "op" \
            "let vce1 = v(xdut.xcore.xstage1.c1) - v(xdut.e1)" \
            "let vce3 = v(xdut.xcore.xstage2.c3) - v(xdut.xcore.xstage2.e3)" \
            "let idd = -i(vsupply)" \
            "print vce1 vce3 idd" ".endc" ".end"
        bitra::bench::Write [file join $folder $name.sp] [join $lines \n]
        set text [bitra::bench::run [file join $folder $name.sp] [file join $folder $name.log]]
        if {[string match "*Transient op*" $text]} {
            error "the operating point at $name converged only by the transient fallback"
        }
        set found {}
        foreach key {vce1 vce3 idd} {
            if {![regexp "(?m)^$key = (\\S+)" $text -> value]} {
                error "no $key in [file join $folder $name.log]"
            }
            dict set found $key $value
        }
        return $found
    }

    test bias-1.1 {Q1 and Q3 keep VCE of at least 0.5 V at slow_cold} -body {
        set point [operating_point slow_cold ss wcs wcs -40 1.71 1.08]
        list [expr {[dict get $point vce1] >= 0.5}] [expr {[dict get $point vce3] >= 0.5}]
    } -result {1 1}

    test bias-1.2 {the macro draws 12 to 15 mA from vdd at typical, detector off} -body {
        set point [operating_point typ tt typ typ 27 1.8 1.2]
        set idd [dict get $point idd]
        list [expr {$idd >= 12e-3}] [expr {$idd <= 15e-3}]
    } -result {1 1}

    cleanupTests
}
namespace delete ::bitra_bias_test
