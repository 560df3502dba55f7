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
    proc operating_point {name} {
        variable folder
        set lines [bitra::bench::corner_head "BITRA operating point" $folder $name]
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
        set point [operating_point slow_cold]
        list [expr {[dict get $point vce1] >= 0.5}] [expr {[dict get $point vce3] >= 0.5}]
    } -result {1 1}

    test bias-1.2 {the macro draws 12 to 15 mA from vdd at typical, detector off} -body {
        set point [operating_point typ]
        set idd [dict get $point idd]
        list [expr {$idd >= 12e-3}] [expr {$idd <= 15e-3}]
    } -result {1 1}

    # Mirror step
    # iref steps from 100 to 110 uA and back with 50 ps edges while the
    # whole macro loads the mirror, in both detector states. The 2 ps print
    # step also caps ngspice's time step, so the peaks are resolved.
    variable rise 1e-9
    variable fall 11e-9
    variable stop 21e-9

    proc mirror_step {name} {
        variable folder
        variable rise
        variable fall
        variable stop
        set vdig [lindex [dict get $bitra::bench::corners $name] 5]
        set lines [bitra::bench::corner_head "BITRA mirror step" $folder $name]
        lappend lines {*}[bitra::bench::fixture] {*}[bitra::bench::code_sources] \
            "istep vdd iref pulse(0 10u $rise 50p 50p [expr {$fall - $rise - 50e-12}] 1)" \
            "rsource rf_in 0 50" "rload rf_out 0 50" \
            ".options reltol=1e-5" \
            ".control" "save v(xdut.xbias.vbm)" "set wr_singlescale" "set wr_vecnames"
        foreach state {off on} level [list 0 $vdig] {
            lappend lines "alter vdeten dc = $level" "tran 2p $stop" \
                "wrdata ${name}_$state.data v(xdut.xbias.vbm)" "destroy all"
        }
        lappend lines ".endc" ".end"
        bitra::bench::Write [file join $folder ${name}_step.sp] [join $lines \n]
        bitra::bench::run [file join $folder ${name}_step.sp] [file join $folder ${name}_step.log]

        set figures {}
        foreach state {off on} {
            set table [bitra::measure::read_table [file join $folder ${name}_$state.data]]
            set times [bitra::measure::column $table time]
            set vbm [bitra::measure::column $table v(xdut.xbias.vbm)]
            foreach edge {rise fall} start [list $rise $fall] end [list [expr {$fall - 1e-12}] $stop] {
                set response [bitra::measure::step_response $times $vbm $start $end 0.02]
                dict set figures $state $edge $response
                puts [format "mirror step at %s, detector %s, %s: vbm moves %.2f mV, overshoot %.1f %%, settles to 2 %% in %.3f ns" \
                    $name $state $edge [expr {1e3 * [dict get $response step]}] \
                    [dict get $response overshoot_pct] [expr {1e9 * [dict get $response settling_s]}]]
            }
        }
        return $figures
    }

    # One run a corner serves both of its edge tests
    variable steps {}
    proc corner_step {name} {
        variable steps
        if {![dict exists $steps $name]} {
            dict set steps $name [mirror_step $name]
        }
        dict get $steps $name
    }

    # Each edge, in both detector states, must overshoot by less than 37 % of
    # the step and settle into 2 % of it within 1 ns. A two-pole loop that
    # overshoots by 37 % has a damping of 0.30, about 30 degrees of phase
    # margin, which is the least we accept for a local loop that the layout
    # will slow further. 1 ns is twice the settling the loop was reviewed at.
    proc mirror_holds {figures edge} {
        set result {}
        foreach state {off on} {
            set response [dict get $figures $state $edge]
            lappend result [expr {[dict get $response overshoot_pct] < 37.0}] \
                [expr {[dict get $response settling_s] < 1e-9}]
        }
        return $result
    }

    test bias-2.1 {the mirror loop settles after a rising iref step at slow_cold} -body {
        mirror_holds [corner_step slow_cold] rise
    } -result {1 1 1 1}

    test bias-2.2 {the mirror loop settles after a falling iref step at slow_cold} -body {
        mirror_holds [corner_step slow_cold] fall
    } -result {1 1 1 1}

    test bias-2.3 {the mirror loop settles after a rising iref step at fast_cold} -body {
        mirror_holds [corner_step fast_cold] rise
    } -result {1 1 1 1}

    test bias-2.4 {the mirror loop settles after a falling iref step at fast_cold} -body {
        mirror_holds [corner_step fast_cold] fall
    } -result {1 1 1 1}

    cleanupTests
}
namespace delete ::bitra_bias_test
