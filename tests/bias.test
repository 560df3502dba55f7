# Bias tests on the whole macro

package require tcltest 2.5
namespace eval ::bitra_bias_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    lappend ::auto_path [file join $root lib]
    package require bitra::bench 1.0
    package require bitra::loop 1.0

    variable folder [file join $root build bias]
    file mkdir $folder

    variable corners {typ slow_cold slow_hot fast_cold}

    proc figure {text key path} {
        if {![regexp "(?m)^$key = (\\S+)" $text -> value]} {
            error "no $key in $path"
        }
        return $value
    }

    proc macro_lines {title name} {
        variable folder
        set lines [bitra::bench::corner_head $title $folder $name]
        lappend lines {*}[bitra::bench::fixture] {*}[bitra::bench::code_sources] "rsource rf_in 0 50" "rload rf_out 0 50"
        return $lines
    }

    # Operating point
    # Both detector states at one corner. ngspice falls back to a transient
    # when the operating point fails, which would leave nodes unsettled, so
    # that fallback fails the test.
    proc operating_point {name} {
        variable folder
        set sinks {}
        foreach sink {xqsd1 xqsd2 xqsr1 xqsr2} {
            lappend sinks "@q.xdut.xcore.xdetector.$sink.qnpn13g2\[ic\]"
        }
        set lines [macro_lines "BITRA operating point" $name]
        lappend lines ".control"
        foreach det {0 1} {
            lappend lines "alterparam det = $det" "reset" "op" \
                "let vce1_$det = v(xdut.xcore.xstage1.c1) - v(xdut.e1)" \
                "let vce3_$det = v(xdut.xcore.xstage2.c3) - v(xdut.xcore.xstage2.e3)" \
                "let idd_$det = -i(vsupply)" \
                "let iref_$det = v(iref)" \
                "let headroom_$det = v(vdd) - v(iref)" \
                "let stage1_$det = -l.xdut.xinput.xld1.lind#branch" \
                "let stage2_$det = -l.xdut.xoutput.xld2.lind#branch" \
                "let sink_$det = [join $sinks +]" \
                "print vce1_$det vce3_$det idd_$det iref_$det headroom_$det stage1_$det stage2_$det sink_$det" \
                "destroy all"
        }
        lappend lines ".endc" ".end"
        set log [file join $folder ${name}_op.log]
        bitra::bench::Write [file join $folder ${name}_op.sp] [join $lines \n]
        set text [bitra::bench::run [file join $folder ${name}_op.sp] $log]
        if {[string match "*Transient op*" $text]} {
            error "the operating point at $name converged only by the transient fallback"
        }
        set found {}
        foreach det {0 1} {
            foreach key {vce1 vce3 idd iref headroom stage1 stage2 sink} {
                dict set found $det $key [figure $text ${key}_$det $log]
            }
        }
        set off [dict get $found 0]
        puts [format "operating point at %s, detector off: iref pin %.4f V, headroom %.4f V, stage 1 %.3f mA, stage 2 %.3f mA, idd %.3f mA, VCE of Q1 %.3f V and Q3 %.3f V; detector on: sinks %.4f mA, headroom %.4f V" \
            $name [dict get $off iref] [dict get $off headroom] [expr {1e3 * [dict get $off stage1]}] \
            [expr {1e3 * [dict get $off stage2]}] [expr {1e3 * [dict get $off idd]}] \
            [dict get $off vce1] [dict get $off vce3] [expr {1e3 * [dict get $found 1 sink]}] \
            [dict get $found 1 headroom]]
        return $found
    }

    # One run a corner serves all of its operating-point tests
    variable points {}
    proc corner_point {name} {
        variable points
        if {![dict exists $points $name]} {
            dict set points $name [operating_point $name]
        }
        dict get $points $name
    }

    test bias-1.1 {Q1 and Q3 keep VCE of at least 0.5 V at slow_cold} -body {
        set point [dict get [corner_point slow_cold] 0]
        list [expr {[dict get $point vce1] >= 0.5}] [expr {[dict get $point vce3] >= 0.5}]
    } -result {1 1}

    test bias-1.2 {the macro draws 12 to 15 mA from vdd at typical, detector off} -body {
        set idd [dict get [corner_point typ] 0 idd]
        list [expr {$idd >= 12e-3}] [expr {$idd <= 15e-3}]
    } -result {1 1}

    # The chip's PMOS reference needs a few hundred mV across it to stay
    # saturated, in either detector state
    proc headroom_holds {name} {
        set point [corner_point $name]
        list [expr {[dict get $point 0 headroom] >= 0.3}] [expr {[dict get $point 1 headroom] >= 0.3}]
    }

    # Stage budgets within 12 %
    proc stages_hold {name} {
        set point [dict get [corner_point $name] 0]
        set result {}
        foreach key {stage1 stage2} nominal {5.5e-3 7.0e-3} {
            lappend result [expr {abs([dict get $point $key] / $nominal - 1.0) <= 0.12}]
        }
        return $result
    }

    set number 3
    foreach name $corners {
        test bias-1.$number "the iref pin sits at least 0.3 V below vdd at $name" -body \
            [list headroom_holds $name] -result {1 1}
        incr number
    }
    foreach name $corners {
        test bias-1.$number "both stage currents lie within 12 % of their budget at $name" -body \
            [list stages_hold $name] -result {1 1}
        incr number
    }

    # Reference step
    # The bench's ideal current into the reference's diode steps from 100 to
    # 110 uA and back, as a chip's bias block would move it, and the PMOS
    # twin carries the step to iref. The whole macro loads the mirror, in
    # both detector states, and the stage currents are read in their tank
    # inductors.
    variable rise 10e-9
    variable fall 110e-9
    variable stop 210e-9

    proc mirror_step {name} {
        variable folder
        variable rise
        variable fall
        variable stop
        set lines [macro_lines "BITRA mirror step" $name]
        lappend lines "istep set 0 pulse(0 10u $rise 100p 100p [expr {$fall - $rise - 100e-12}] 1)" \
            ".control" "save l.xdut.xinput.xld1.lind#branch l.xdut.xoutput.xld2.lind#branch" \
            "set wr_singlescale" "set wr_vecnames"
        foreach state {off on} det {0 1} {
            lappend lines "alterparam det = $det" "reset" "tran 50p $stop" \
                "let stage1 = -l.xdut.xinput.xld1.lind#branch" "let stage2 = -l.xdut.xoutput.xld2.lind#branch" \
                "wrdata ${name}_$state.data stage1 stage2" "destroy all"
        }
        lappend lines ".endc" ".end"
        bitra::bench::Write [file join $folder ${name}_step.sp] [join $lines \n]
        bitra::bench::run [file join $folder ${name}_step.sp] [file join $folder ${name}_step.log]

        set figures {}
        foreach state {off on} {
            set table [bitra::measure::read_table [file join $folder ${name}_$state.data]]
            set times [bitra::measure::column $table time]
            foreach stage {stage1 stage2} {
                set current [bitra::measure::column $table $stage]
                foreach edge {rise fall} start [list $rise $fall] end [list [expr {$fall - 1e-12}] $stop] {
                    set response [bitra::measure::step_response $times $current $start $end 0.02]
                    dict set figures $state $stage $edge $response
                    puts [format "mirror step at %s, detector %s, %s %s: %.4f mA, overshoot %.1f %%, settles to 2 %% in %.2f ns" \
                        $name $state $stage $edge [expr {1e3 * [dict get $response step]}] \
                        [dict get $response overshoot_pct] [expr {1e9 * [dict get $response settling_s]}]]
                }
            }
        }
        return $figures
    }

    variable steps {}
    proc corner_step {name} {
        variable steps
        if {![dict exists $steps $name]} {
            dict set steps $name [mirror_step $name]
        }
        dict get $steps $name
    }

    # Each edge of both stage currents, in both detector states, must
    # overshoot by less than 20 % of the step and settle into 2 % of it
    # within 30 ns, half of the tester's wait between det_en and the tone.
    proc step_holds {figures edge} {
        set result {}
        foreach state {off on} {
            foreach stage {stage1 stage2} {
                set response [dict get $figures $state $stage $edge]
                lappend result [expr {[dict get $response overshoot_pct] < 20.0}] \
                    [expr {[dict get $response settling_s] < 30e-9}]
            }
        }
        return $result
    }

    # A falling step that slews on the pull-down settles several times more
    # slowly than the rising one, so the two settling times must agree within 25 %
    proc steps_alike {figures} {
        set result {}
        foreach state {off on} {
            foreach stage {stage1 stage2} {
                set up [dict get $figures $state $stage rise settling_s]
                set down [dict get $figures $state $stage fall settling_s]
                lappend result [expr {max($up, $down) <= 1.25 * min($up, $down)}]
            }
        }
        return $result
    }

    test bias-2.1 {the stage currents settle after a rising reference step at slow_cold} -body {
        step_holds [corner_step slow_cold] rise
    } -result {1 1 1 1 1 1 1 1}

    test bias-2.2 {the stage currents settle after a falling reference step at slow_cold} -body {
        step_holds [corner_step slow_cold] fall
    } -result {1 1 1 1 1 1 1 1}

    test bias-2.3 {the stage currents settle after a rising reference step at fast_cold} -body {
        step_holds [corner_step fast_cold] rise
    } -result {1 1 1 1 1 1 1 1}

    test bias-2.4 {the stage currents settle after a falling reference step at fast_cold} -body {
        step_holds [corner_step fast_cold] fall
    } -result {1 1 1 1 1 1 1 1}

    # The beta-helper mirror settled into 2 % within 1 ns, and these cases
    # hold the regulated mirror to the same bound
    proc settles_fast {figures edge} {
        set result {}
        foreach state {off on} {
            foreach stage {stage1 stage2} {
                lappend result [expr {[dict get $figures $state $stage $edge settling_s] < 1e-9}]
            }
        }
        return $result
    }

    set number 7
    foreach name {slow_cold fast_cold} {
        foreach edge {rise fall} {
            test bias-2.$number "the stage currents settle within 1 ns of a reference step ($edge) at $name" -body \
                "settles_fast \[corner_step $name\] $edge" -result {1 1 1 1}
            incr number
        }
    }

    test bias-2.5 {rising and falling reference steps settle alike at slow_cold} -body {
        steps_alike [corner_step slow_cold]
    } -result {1 1 1 1}

    test bias-2.6 {rising and falling reference steps settle alike at fast_cold} -body {
        steps_alike [corner_step fast_cold]
    } -result {1 1 1 1}

    # Mirror loop gain
    # The loop is broken at the output PMOS's gate with a Tian probe: vprobe
    # runs from the gate (probe, the load side) to the amplifier's output
    # (gate), and iprobe drives the probe node. Every loop through vbm passes
    # there, and the amplifier's own Miller loop stays closed. The probe goes
    # into a copy of the bias cell made here from circuits/bias.spice, so the
    # product carries none and the copy follows every change to it.
    proc probed_bias {folder} {
        set product [file join [bitra::bench::root] circuits bias.spice]
        set text [bitra::bench::Read $product]
        set output {(?n)^(xmp\s+\S+\s+)gate(\s.*)$}
        set count [regexp -all -- $output $text]
        if {$count != 1} {
            error "$product holds $count output PMOS lines with the gate on gate, not exactly one"
        }
        regsub -- $output $text "\\1probe\\2\nvprobe probe gate dc 0 ac {probe_v}\niprobe vss probe dc 0 ac {probe_i}" probed
        set path [file join $folder bias_probed.spice]
        bitra::bench::Write $path $probed
        return $path
    }

    # Output resistance of the bench's reference at one corner and pin voltage
    proc reference_resistance {name pin} {
        variable folder
        set lines [bitra::bench::corner_head "BITRA reference output" $folder $name]
        lappend lines ".include \"[bitra::bench::root]/benches/reference.spice\"" \
            "vsupply supply 0 {vdd}" "iset set 0 100u" "xreference out set supply supply bitra_reference" \
            "vout out 0 dc $pin" ".control" \
            "dc vout [expr {$pin - 5e-3}] [expr {$pin + 5e-3}] 10e-3" \
            "let resistance = -10e-3 / (i(vout)\[1\] - i(vout)\[0\])" "print resistance" ".endc" ".end"
        set log [file join $folder ${name}_reference.log]
        bitra::bench::Write [file join $folder ${name}_reference.sp] [join $lines \n]
        figure [bitra::bench::run [file join $folder ${name}_reference.sp] $log] resistance $log
    }

    # The reference's output resistance as built, ten times it and a tenth
    # of it. A conductance from iref to a source at the pin's own operating
    # voltage adds or cancels part of the PMOS's, so it carries no current
    # at the operating point and leaves the DC state as it is.
    variable sources {nominal 0.0 high -0.9 low 9.0}

    proc mirror_loop {name} {
        variable folder
        variable sources
        set point [corner_point $name]
        set resistance [reference_resistance $name [dict get $point 0 iref]]

        set lines [macro_lines "BITRA mirror loop" $name]
        set product ".include [bitra::bench::root]/circuits/bias.spice"
        set found [lsearch -all -exact $lines $product]
        if {[llength $found] != 1} {
            error "the deck head includes circuits/bias.spice [llength $found] times, not exactly once"
        }
        lset lines [lindex $found 0] ".include [probed_bias $folder]"
        lappend lines ".param probe_v=0 probe_i=0 standin=0 hold=0" \
            "vhold hold 0 dc {hold}" "gstandin iref hold iref hold {standin}" \
            ".control" "set wr_singlescale" "set wr_vecnames"

        # reset drops every alter, so the detector state is set by its parameter
        foreach state {off on} det {0 1} {
            foreach {source factor} $sources {
                foreach run {voltage current} v {1 0} i {0 1} {
                    lappend lines "alterparam det = $det" "alterparam hold = [dict get $point $det iref]" \
                        "alterparam standin = [expr {$factor / $resistance}]" \
                        "alterparam probe_v = $v" "alterparam probe_i = $i" "reset" "ac dec 40 1e3 1e10" \
                        "let load = v(xdut.xbias.probe)" "let driver = v(xdut.xbias.gate)" \
                        "let current = i(v.xdut.xbias.vprobe)" \
                        "wrdata ${name}_loop_${state}_${source}_$run.data load driver current" "destroy all"
                }
            }
        }
        lappend lines ".endc" ".end"
        bitra::bench::Write [file join $folder ${name}_loop.sp] [join $lines \n]
        bitra::bench::run [file join $folder ${name}_loop.sp] [file join $folder ${name}_loop.log]

        set figures {}
        foreach state {off on} {
            foreach {source factor} $sources {
                set margins [bitra::loop::measure \
                    [file join $folder ${name}_loop_${state}_${source}_voltage.data] \
                    [file join $folder ${name}_loop_${state}_${source}_current.data]]
                dict set figures $state $source $margins
                puts [format "mirror loop at %s, detector %s, reference %s (%.0f kohm): crossover %.1f MHz, gain at %g Hz %.1f dB, phase margin %.1f degrees" \
                    $name $state $source [expr {1e-3 * $resistance / (1.0 + $factor)}] \
                    [expr {1e-6 * [dict get $margins crossover_hz]}] [dict get $margins low_freq_hz] \
                    [dict get $margins low_gain_db] [dict get $margins phase_margin_deg]]
            }
        }
        return $figures
    }

    # 45 degrees holds the closed loop's peaking at the crossover to 1.3
    proc loop_holds {figures} {
        variable sources
        set result {}
        foreach state {off on} {
            foreach {source factor} $sources {
                lappend result [expr {[dict get $figures $state $source phase_margin_deg] >= 45.0}]
            }
        }
        return $result
    }

    set number 1
    foreach name $corners {
        test bias-3.$number "the mirror loop has 45 degrees of phase margin at $name" -body \
            [list loop_holds [mirror_loop $name]] -result {1 1 1 1 1 1}
        incr number
    }

    # Start-up
    # The power bench's own circuit, read from benches/power.sp, ramps vdd,
    # vdig and the reference from zero. Its idle state must be the operating
    # point, so that no dead state holds the mirror.
    proc ramp_lines {} {
        set bench [file join [bitra::bench::root] benches power.sp]
        set lines {}
        foreach line [lrange [split [bitra::bench::Read $bench] \n] 1 end] {
            set word [string tolower [lindex [regexp -inline {\S+} $line] 0]]
            if {$word in {.include .tran .meas .end}} {
                continue
            }
            lappend lines $line
        }
        if {![llength [lsearch -all -regexp $lines {^vsupply\s+\S+\s+0\s+pwl\(0 0 }]]} {
            error "$bench no longer ramps vsupply from zero"
        }
        return $lines
    }

    proc start_up {name} {
        variable folder
        set lines [bitra::bench::corner_head "BITRA start-up" $folder $name]
        lappend lines ".include \"[bitra::bench::root]/benches/reference.spice\"" {*}[ramp_lines] \
            ".control" "save l.xdut.xinput.xld1.lind#branch l.xdut.xoutput.xld2.lind#branch iref" \
            "tran 0.1n 200n" \
            "let stage1 = -l.xdut.xinput.xld1.lind#branch" "let stage2 = -l.xdut.xoutput.xld2.lind#branch" \
            "meas tran stage1_idle avg stage1 from=150n to=200n" \
            "meas tran stage2_idle avg stage2 from=150n to=200n" \
            "meas tran iref_idle avg v(iref) from=150n to=200n" ".endc" ".end"
        set log [file join $folder ${name}_ramp.log]
        bitra::bench::Write [file join $folder ${name}_ramp.sp] [join $lines \n]
        set text [bitra::bench::run [file join $folder ${name}_ramp.sp] $log]
        set found {}
        foreach key {stage1 stage2 iref} {
            if {![regexp "(?m)^${key}_idle\\s+=\\s+(\\S+)" $text -> value]} {
                error "no ${key}_idle in $log"
            }
            dict set found $key $value
        }
        puts [format "start-up at %s: stage 1 %.3f mA, stage 2 %.3f mA, iref pin %.4f V at 150 to 200 ns" \
            $name [expr {1e3 * [dict get $found stage1]}] [expr {1e3 * [dict get $found stage2]}] [dict get $found iref]]
        return $found
    }

    # Within 0.5 % and 5 mV of the operating point
    proc start_holds {name} {
        set point [dict get [corner_point $name] 0]
        set idle [start_up $name]
        list [expr {abs([dict get $idle stage1] / [dict get $point stage1] - 1.0) <= 5e-3}] \
            [expr {abs([dict get $idle stage2] / [dict get $point stage2] - 1.0) <= 5e-3}] \
            [expr {abs([dict get $idle iref] - [dict get $point iref]) <= 5e-3}]
    }

    set number 1
    foreach name $corners {
        test bias-4.$number "a ramp from zero ends at the operating point at $name" -body \
            [list start_holds $name] -result {1 1 1}
        incr number
    }

    cleanupTests
}
namespace delete ::bitra_bias_test
