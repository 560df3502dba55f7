# Stage 1, filter and stage 2 in ngspice against the centres derive.tcl predicts

package require tcltest 2.5
namespace eval ::bitra_chain_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    lappend ::auto_path [file join $root lib]
    package require bitra::bench 1.0
    package require bitra::filter_network 1.0

    set argv0_saved $::argv0
    set ::argv0 chain.test
    source [file join $root scripts derive.tcl]
    set ::argv0 $argv0_saved

    variable folder [file join $root build chain]
    file mkdir $folder

    # The chain at one corner, block by block as bitra_core wires it, with the
    # filter written out flat from its subcircuits so that the route table's
    # segments can go between the bank taps as they do in derive.tcl. The
    # extracted wiring goes on the same nodes as in derive.tcl. The detector
    # is disabled and the codes go through the trim buffers; S21 from 30 to
    # 50 GHz in 0.1 GHz steps.

    # Body of one subcircuit: its ports and its element lines as words
    proc subckt {file name} {
        set text [regsub -all {\n\+} [bitra::bench::Read $file] " "]
        set inside 0
        foreach line [split $text \n] {
            set words [regexp -all -inline {\S+} $line]
            if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} {
                continue
            }
            set keyword [string tolower [lindex $words 0]]
            if {!$inside} {
                if {$keyword eq ".subckt" && [lindex $words 1] eq $name} {
                    set inside 1
                    set ports [lrange $words 2 end]
                    set body {}
                }
            } elseif {$keyword eq ".ends"} {
                return [list $ports $body]
            } elseif {[string index $keyword 0] ne "x"} {
                error "$file: subcircuit $name holds a line that is not an instance: $line"
            } else {
                lappend body $words
            }
        }
        error "$file holds no subcircuit $name"
    }

    # {name nodes model parameters} of an instance line
    proc instance {words} {
        set first [lsearch -glob $words *=*]
        if {$first < 0} {
            set first [llength $words]
        }
        list [lindex $words 0] [lrange $words 1 $first-2] [lindex $words $first-1] [lrange $words $first end]
    }

    proc local_node {ports node prefix} {
        expr {[dict exists $ports $node] ? [dict get $ports $node] : "$prefix$node"}
    }

    # bitra_filter with both banks expanded, on the core's nets and with inner
    # nodes named as in the extraction (xfilter_xbank1_x0)
    proc flat_filter {} {
        variable root
        lassign [subckt [file join $root circuits filter.spice] bitra_filter] ports body
        lassign [subckt [file join $root circuits trim_bank.spice] bitra_trim_bank] bank_ports bank_body
        set outer [dict create]
        foreach port $ports net {c2 p1 p2 b m1 m2 t0 t1 t2 t3 vss} {
            dict set outer $port $net
        }
        set devices {}
        foreach words $body {
            lassign [instance $words] name nodes model parameters
            set nodes [lmap node $nodes {local_node $outer $node xfilter_}]
            if {$model ne "bitra_trim_bank"} {
                lappend devices [list xfilter_$name $nodes $model $parameters]
                continue
            }
            set inner [dict create]
            foreach port $bank_ports net $nodes {
                dict set inner $port $net
            }
            foreach bank_words $bank_body {
                lassign [instance $bank_words] bank_name bank_nodes bank_model bank_parameters
                lappend devices [list xfilter_${name}_$bank_name [lmap node $bank_nodes {local_node $inner $node xfilter_${name}_}] \
                                     $bank_model $bank_parameters]
            }
        }
        return $devices
    }

    proc multiplicity {parameters} {
        set count 1
        foreach parameter $parameters {
            regexp {^m=(\d+)$} $parameter -> count
        }
        return $count
    }

    # The flat filter with the route lines that derive.tcl puts in its
    # network: each matched terminal moves to its line's far node, and each
    # line becomes an R and an L in series. R1 and R2 stay in the stages, as
    # they do in derive.tcl's port tables. Returns {devices nets segments}:
    # the devices with their present nodes, each device's nets in the
    # schematic, and each segment as {from to l r}.
    proc routed_filter {entries} {
        set devices [flat_filter]
        set original [lmap device $devices {lindex $device 1}]
        set stages [dict filter [bitra::filter_network::filter_groups] script {nets group} {
            string match "stage *" [lindex $group 2 0]
        }]
        set tree [dict create]
        set segments {}
        foreach entry $entries {
            set net [dict get $entry net]
            set from [dict get $entry from]
            set start [expr {$from eq $net ? $net : [dict get $tree [list $net $from]]}]
            set end $start
            if {[dict get $entry l] != 0.0 || [dict get $entry r] != 0.0} {
                set end route_${net}_[dict get $entry to]
                lappend segments [list $start $end [dict get $entry l] [dict get $entry r]]
            }
            dict set tree [list $net [dict get $entry to]] $end
            foreach group [dict get $entry matches] {
                lassign $group model parameters nets terminal count
                if {[dict exists $stages $nets]} {
                    continue
                }
                set found 0
                for {set k 0} {$k < [llength $devices]} {incr k} {
                    if {[string equal -nocase [lindex $devices $k 2] $model] && [lindex $original $k] eq $nets} {
                        lset devices $k 1 $terminal $end
                        incr found [multiplicity [lindex $devices $k 3]]
                    }
                }
                if {$found != $count} {
                    error "route table line [dict get $entry line]: $count of [list $model $nets] expected, the schematic filter holds $found"
                }
            }
        }
        list $devices $original $segments
    }

    # Present node of a device terminal, found by the device's nets in the schematic
    proc node_of {devices original nets terminal} {
        for {set k 0} {$k < [llength $devices]} {incr k} {
            if {[lindex $original $k] eq $nets} {
                return [lindex $devices $k 1 $terminal]
            }
        }
        error "the schematic filter has no device on [join $nets { and }]"
    }

    proc spice_node {node} {
        expr {$node eq "vss" ? "0" : $node}
    }

    proc filter_lines {} {
        set design [design]
        lassign [routed_filter [dict get [bitra::filter_network::read_routes [dict get $design routes]] network]] devices original segments
        set lines {}
        foreach device $devices {
            lassign $device name nodes model parameters
            lappend lines [join [list $name {*}[lmap node $nodes {spice_node $node}] $model {*}$parameters]]
        }
        foreach segment $segments {
            lassign $segment start end l r
            if {$r > 0.0} {
                lappend lines "r$end $start ${end}_r $r" "l$end ${end}_r $end $l"
            } else {
                lappend lines "l$end $start $end $l"
            }
        }

        # extracted wiring, as derive.tcl places it
        set wires [bitra::filter_network::read_wires [dict get $design wire_loads]]
        foreach net {c2 p1 p2 m1 m2 b} {
            lappend lines "cwire_$net $net 0 [dict get $wires $net]"
        }
        foreach {bank port node} {1 c2 p1 2 b p2} {
            set inner xfilter_xbank${bank}_
            lappend lines "cwire_ap$bank [node_of $devices $original [list $port $node] 0] [node_of $devices $original [list $port $node] 1] [dict get $wires ap]"
            for {set bit 0} {$bit < 4} {incr bit} {
                set x ${inner}x$bit
                set y ${inner}y$bit
                lappend lines "cwire_ax$bank$bit [node_of $devices $original [list $port $x] 0] $x [dict get $wires ax$bit]" \
                    "cwire_yp$bank$bit $y [node_of $devices $original [list $y $node] 1] [dict get $wires yp$bit]" \
                    "cwire_xy$bank$bit $x $y [dict get $wires xy$bit]" \
                    "cwire_x$bank$bit $x 0 [dict get $wires x$bit]" "cwire_y$bank$bit $y 0 [dict get $wires y$bit]"
            }
        }
        return $lines
    }

    proc design {} {
        variable root
        derive::load_design [file join $root tests cases derive design.tcl]
    }

    proc ngspice_centres {corner} {
        variable folder
        set lines [bitra::bench::corner_head "BITRA chain AC against derive.tcl" $folder $corner]
        lappend lines "vsupply vdd 0 {vdd}" "vdigital vdig 0 {vdig}" \
            ".include [bitra::bench::root]/benches/reference.spice" "iset set 0 100u" "xreference iref set vdd vdd bitra_reference" \
            "xbias iref vb1 vb2 vcas vdet vdd 0 bitra_bias" \
            "xstage1 rf_in in_m b1 e1 e1_dc c2 vtank1 vb1 vcas vdd 0 bitra_stage1" \
            "xinput in_m b1 e1 e1_dc c2 vb1 vtank1 0 bitra_stage1_inductors" \
            {*}[filter_lines] \
            "xresonator p1 p2 m1 m2 0 bitra_resonator_inductors" \
            "xstage2 b vb2 c4 vtank2 rf_out vcas vdd 0 bitra_stage2" \
            "xoutput c4 vtank2 0 bitra_stage2_inductors" \
            "xdetector rf_out det_en vdet det_p det_n vdd 0 bitra_detector" \
            "xdrivers trim_d3 trim_d2 trim_d1 trim_d0 det_en_d t3 t2 t1 t0 det_en vdig 0 bitra_ctrl_io" \
            {*}[bitra::bench::code_sources] \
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

    # derive.tcl's network with the committed values and the design's routes, detector off
    proc derive_centres {corner} {
        variable root
        set text [bitra::bench::Read [file join $root circuits filter_values.spice]]
        set model [derive::base_model [design]]
        set names {c1 c2 cpf cu cu1 cu2 cu3 w0}
        if {![dict exists $model parts]} {
            lappend names l1 l2
        }
        foreach name $names {
            if {![regexp "\\.param bitra_$name=(\\S+)" $text -> $name]} {
                error "bitra_$name is missing from circuits/filter_values.spice"
            }
        }
        dict set model c1 $c1
        dict set model c2 $c2
        if {![dict exists $model parts]} {
            set model [derive::with_inductors $model $l1 $l2]
        }
        set model [derive::with_bank $model $cpf $cu]
        dict set model unit_scales [list 1.0 [expr {$cu1/$cu}] [expr {$cu2/$cu}] [expr {$cu3/$cu}]]
        dict set model w0_um [expr {$w0*1e6}]
        set model [derive::corner_model $model $corner off]
        lmap row [bitra::filter_network::sweep $model [dict get $model corners $corner cap]] {lindex $row 1}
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
