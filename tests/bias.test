# Bias of the whole macro: supply current, cascode headroom, the mirror's iref step and its loop gain

package require tcltest 2.5
namespace eval ::bitra_bias_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    lappend ::auto_path [file join $root lib]
    package require bitra::bench 1.0
    package require bitra::loop 1.0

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

    # Mirror loop gain
    # The loop is broken at the helper's base with a Tian probe: vprobe runs
    # from the base (hb, the load side) to iref, the master's collector, and
    # iprobe drives hb. The probe goes into a copy of the bias cell made here
    # from circuits/bias.spice, so the product carries none and the copy
    # follows every change to it. The whole macro loads the mirror, in both
    # detector states.
    proc probed_bias {folder} {
        set product [file join [bitra::bench::root] circuits bias.spice]
        set text [bitra::bench::Read $product]
        set helper {(?n)^(xqh\s+\S+\s+)iref(\s.*)$}
        set count [regexp -all -- $helper $text]
        if {$count != 1} {
            error "$product holds $count helper lines with the base on iref, not exactly one"
        }
        regsub -- $helper $text "\\1hb\\2\nvprobe hb iref dc 0 ac {probe_v}\niprobe vss hb dc 0 ac {probe_i}" probed
        set path [file join $folder bias_probed.spice]
        bitra::bench::Write $path $probed
        return $path
    }

    proc mirror_loop {name} {
        variable folder
        set lines [bitra::bench::corner_head "BITRA mirror loop" $folder $name]
        set product ".include [bitra::bench::root]/circuits/bias.spice"
        set found [lsearch -all -exact $lines $product]
        if {[llength $found] != 1} {
            error "the deck head includes circuits/bias.spice [llength $found] times, not exactly once"
        }
        lset lines [lindex $found 0] ".include [probed_bias $folder]"
        lappend lines ".param probe_v=0 probe_i=0" {*}[bitra::bench::fixture] {*}[bitra::bench::code_sources] \
            "rsource rf_in 0 50" "rload rf_out 0 50" \
            ".control" "set wr_singlescale" "set wr_vecnames"

        # reset drops every alter, so the detector state is set by its parameter
        foreach state {off on} det {0 1} {
            foreach run {voltage current} v {1 0} i {0 1} {
                lappend lines "alterparam det = $det" "alterparam probe_v = $v" "alterparam probe_i = $i" \
                    "reset" "ac dec 40 1e3 1e12" \
                    "let load = v(xdut.xbias.hb)" "let driver = v(iref)" "let current = i(v.xdut.xbias.vprobe)" \
                    "wrdata ${name}_loop_${state}_$run.data load driver current" "destroy all"
            }
        }
        lappend lines ".endc" ".end"
        bitra::bench::Write [file join $folder ${name}_loop.sp] [join $lines \n]
        bitra::bench::run [file join $folder ${name}_loop.sp] [file join $folder ${name}_loop.log]

        set figures {}
        foreach state {off on} {
            dict set figures $state [bitra::loop::measure \
                [file join $folder ${name}_loop_${state}_voltage.data] \
                [file join $folder ${name}_loop_${state}_current.data]]
        }
        set off [dict get $figures off]
        set on [dict get $figures on]
        puts [format "mirror loop at %s, detector off and on: crossover %.3f and %.3f GHz, gain at %g Hz %.1f and %.1f dB, phase margin %.1f and %.1f degrees" \
            $name [expr {1e-9 * [dict get $off crossover_hz]}] [expr {1e-9 * [dict get $on crossover_hz]}] \
            [dict get $off low_freq_hz] [dict get $off low_gain_db] [dict get $on low_gain_db] \
            [dict get $off phase_margin_deg] [dict get $on phase_margin_deg]]
        return $figures
    }

    # 45 degrees holds the closed loop's peaking at the crossover to 1.3
    proc loop_holds {figures} {
        set result {}
        foreach state {off on} {
            lappend result [expr {[dict get $figures $state phase_margin_deg] >= 45.0}]
        }
        return $result
    }

    test bias-3.1 {the mirror loop has 45 degrees of phase margin at typ} -body {
        loop_holds [mirror_loop typ]
    } -result {1 1}

    test bias-3.2 {the mirror loop has 45 degrees of phase margin at slow_cold} -body {
        loop_holds [mirror_loop slow_cold]
    } -result {1 1}

    test bias-3.3 {the mirror loop has 45 degrees of phase margin at slow_hot} -body {
        loop_holds [mirror_loop slow_hot]
    } -result {1 1}

    test bias-3.4 {the mirror loop has 45 degrees of phase margin at fast_cold} -body {
        loop_holds [mirror_loop fast_cold]
    } -result {1 1}

    cleanupTests
}
namespace delete ::bitra_bias_test
