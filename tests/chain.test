# Stage 1, filter and stage 2 in ngspice against the centres derive.tcl predicts

package require tcltest 2.5
namespace eval ::bitra_chain_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    lappend ::auto_path [file join $root lib]
    package require bitra::bench 1.0

    set argv0_saved $::argv0
    set ::argv0 chain.test
    source [file join $root scripts derive.tcl]
    set ::argv0 $argv0_saved

    variable folder [file join $root build chain]
    file mkdir $folder

    # The chain at one corner, block by block as bitra_core wires it, so that
    # the extracted wiring of the filter's nets can be put on them as it is in
    # derive.tcl. The banks' inner nodes are out of reach inside bitra_filter,
    # so their wiring is left out on both sides. The detector is disabled and
    # the codes go through the trim buffers; S21 from 30 to 50 GHz in 0.1 GHz
    # steps.
    proc reachable_wires {} {
        variable root
        set all [derive::read_wires [file join $root tests cases derive wire_loads.txt]]
        set wires [derive::no_wires]
        foreach net {c2 p1 p2 m1 m2 b ap} {
            dict set wires $net [dict get $all $net]
        }
        return $wires
    }

    proc wire_lines {} {
        set wires [reachable_wires]
        set lines {}
        foreach net {c2 p1 p2 m1 m2 b} {
            lappend lines "cwire_$net $net 0 [dict get $wires $net]"
        }
        lappend lines "cwire_ap1 c2 p1 [dict get $wires ap]" "cwire_ap2 b p2 [dict get $wires ap]"
        return $lines
    }

    proc ngspice_centres {corner} {
        variable folder
        set lines [bitra::bench::corner_head "BITRA chain AC against derive.tcl" $folder $corner]
        lappend lines "vsupply vdd 0 {vdd}" "vdigital vdig 0 {vdig}" "iref vdd iref 100u" \
            "xbias iref vb1 vb2 vcas vdet vdd 0 bitra_bias" \
            "xstage1 rf_in in_m b1 e1 e1_dc c2 vb1 vcas vdd 0 bitra_stage1" \
            "xinput in_m b1 e1 e1_dc c2 vb1 vdd bitra_stage1_inductors" \
            "xfilter c2 p1 p2 b m1 m2 t0 t1 t2 t3 0 bitra_filter" \
            "xresonator p1 p2 m1 m2 bitra_resonator_inductors" \
            "xstage2 b vb2 c4 rf_out vcas vdd 0 bitra_stage2" \
            "xoutput c4 vdd bitra_stage2_inductors" \
            "xdetector rf_out det_en vdet det_p det_n vdd 0 bitra_detector" \
            "xdrivers trim_d3 trim_d2 trim_d1 trim_d0 det_en_d t3 t2 t1 t0 det_en vdig 0 bitra_ctrl_io" \
            {*}[wire_lines] {*}[bitra::bench::code_sources] \
            "vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50" "vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50" \
            ".control" "set wr_singlescale" "set wr_vecnames"
        for {set code 0} {$code < 16} {incr code} {
            lappend lines "alterparam code = $code" "reset" "sp lin 201 30e9 50e9" \
                "let s21db = db(s_2_1)" "wrdata chain_${corner}_$code.data s21db" "destroy all"
        }
        lappend lines ".endc" ".end"
        bitra::bench::Write [file join $folder chain_$corner.sp] [join $lines \n]
        bitra::bench::run [file join $folder chain_$corner.sp] [file join $folder chain_$corner.log]
        set centres {}
        for {set code 0} {$code < 16} {incr code} {
            set table [bitra::measure::read_table [file join $folder chain_${corner}_$code.data]]
            set freqs [lmap hertz [bitra::measure::column $table frequency] {expr {$hertz/1e9}}]
            lappend centres [dict get [bitra::measure::peak $freqs [bitra::measure::column $table s21db]] x]
        }
        return $centres
    }

    # derive.tcl's network with the committed values, detector off
    proc derive_centres {corner} {
        variable root
        set text [bitra::bench::Read [file join $root circuits filter_values.spice]]
        foreach name {c1 c2 cpf cu cu1 cu2 cu3 w0 l1 l2} {
            if {![regexp "\\.param bitra_$name=(\\S+)" $text -> $name]} {
                error "bitra_$name is missing from circuits/filter_values.spice"
            }
        }
        set design [derive::load_design [file join $root tests cases derive design.tcl]]
        set model [derive::base_model $design]
        dict set model c1 $c1
        dict set model c2 $c2
        set model [derive::with_inductors $model $l1 $l2]
        set model [derive::with_bank $model $cpf $cu]
        dict set model unit_scales [list 1.0 [expr {$cu1/$cu}] [expr {$cu2/$cu}] [expr {$cu3/$cu}]]
        dict set model w0_um [expr {$w0*1e6}]
        dict set model wires [reachable_wires]
        set model [derive::corner_model $model $corner off]
        lmap row [derive::sweep $model [dict get $model corners $corner cap]] {lindex $row 1}
    }

    foreach corner [dict keys $bitra::bench::corners] {
        test chain-$corner {every code's chain centre agrees with derive.tcl within 0.2 GHz} -body {
            set worst 0.0
            set table {}
            foreach measured [ngspice_centres $corner] predicted [derive_centres $corner] {
                set worst [expr {max($worst, abs($measured - $predicted))}]
                lappend table [format "%.2f/%.2f" $measured $predicted]
            }
            puts [format "chain against derive.tcl at %s, worst %.3f GHz: %s" $corner $worst $table]
            if {$worst > 0.2} {
                error [format "worst difference %.3f GHz (ngspice/derive per code: %s)" $worst $table]
            }
            expr {$worst <= 0.2}
        } -result 1
    }

    cleanupTests
}
namespace delete ::bitra_chain_test
