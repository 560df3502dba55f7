# Tests of the ngspice runner in bitra::bench

package require tcltest 2.5
namespace eval ::bitra_bench_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    lappend ::auto_path [file join $root lib]
    package require bitra::bench 1.0

    variable folder [file join $root build bench_test]
    file delete -force $folder
    file mkdir $folder
    foreach deck {rc_ok rc_bad} {
        file copy -force [file join $root tests cases bench $deck.sp] $folder
    }
    set ::env(SPICE_USERINIT_DIR) $folder

    test bench-1 {a good deck runs, leaves its data and records its CPU time} -body {
        bitra::bench::run [file join $folder rc_ok.sp] [file join $folder rc_ok.log]
        list [file exists [file join $folder rc_ok.data]] [string is double -strict $bitra::bench::cpu]
    } -result {1 1}

    test bench-2 {a deck that ngspice refuses fails and names the deck} -body {
        bitra::bench::run [file join $folder rc_bad.sp] [file join $folder rc_bad.log]
    } -returnCodes error -match glob -result {bitra::bench: ngspice *rc_bad*}

    test bench-3 {decks started side by side each finish, and a failed one still fails} -body {
        file copy -force [file join $folder rc_ok.sp] [file join $folder rc_copy.sp]
        set good [bitra::bench::start [file join $folder rc_copy.sp] [file join $folder rc_copy.log]]
        set bad [bitra::bench::start [file join $folder rc_bad.sp] [file join $folder rc_bad2.log]]
        set verdicts [list [catch {bitra::bench::finish $good}] [catch {bitra::bench::finish $bad}]]
        lappend verdicts [file exists [file join $folder rc_copy.log]] [file exists [file join $folder rc_bad2.log]]
    } -result {0 1 1 1}

    test bench-4 {a missing deck fails} -body {
        bitra::bench::run [file join $folder none.sp] [file join $folder none.log]
    } -returnCodes error -match glob -result {bitra::bench: ngspice failed on *none.sp*}

    # Sessions in pipe mode

    test bench-4.1 {a session runs its steps on one parse, and its CPU time is recorded at the end} -body {
        file copy -force [file join $root tests cases bench rc_session.sp] $folder
        set session [bitra::bench::open_session [file join $folder rc_session.sp] [file join $folder rc_session.log]]
        set first [bitra::bench::step session {op {print v(out)}}]
        set second [bitra::bench::step session {{alter r2 resistance = 3k} op {print v(out)}}]
        bitra::bench::close_session session
        list [regexp {v\(out\) = 5\.0+e-01} $first] [regexp {v\(out\) = 7\.50*e-01} $second] \
            [string match *7.5* $first] [string is double -strict $bitra::bench::cpu]
    } -result {1 1 0 1}

    test bench-4.2 {a step that ngspice refuses fails and names its line} -body {
        set session [bitra::bench::open_session [file join $folder rc_session.sp] [file join $folder rc_refused.log]]
        bitra::bench::step session {op {print v(nowhere)}}
    } -returnCodes error -match glob -result {*ngspice reported 'Warning from checkvalid: vector nowhere is not available*'*}

    test bench-4.3 {a session that ends before its step is done fails} -body {
        set session [bitra::bench::open_session [file join $folder rc_session.sp] [file join $folder rc_ended.log]]
        bitra::bench::step session {op quit}
    } -returnCodes error -match glob -result {*ngspice ended before step 1 of *rc_session.sp was done*}

    test bench-4.4 {an unknown command fails the run} -body {
        bitra::bench::Check "ngspice 3 -> opp\nopp: no such command available in ngspice\n" some.log
    } -returnCodes error -match glob -result {*reported 'opp: no such command available in ngspice' in some.log}

    # Inductor couplings

    variable coupling [file join $root tests cases coupling]

    proc coupled {table {netlists ""}} {
        variable coupling
        if {$netlists eq ""} {
            set netlists [list [file join $coupling fixture.spice]]
        }
        bitra::bench::coupling_lines [file join $coupling $table] $netlists
    }

    # Series inductance of la and lb at 1 GHz through the K line of a
    # table, in pH: 100 + 400 + 2 k 200 for la and lb
    proc series_ph {table} {
        variable folder
        variable coupling
        set name [file rootname $table]
        set lines [list "Coupled parts, $table" ".include [file join $coupling fixture.spice]" {*}[coupled $table] \
            ".control" "set wr_vecnames" "ac lin 1 1e9 1e9" "let henry = imag(v(in) / (-i(vin))) / (2 * pi * 1e9)" \
            "wrdata series_$name.data henry" ".endc" ".end"]
        bitra::bench::Write [file join $folder series_$name.sp] [join $lines \n]
        bitra::bench::run [file join $folder series_$name.sp] [file join $folder series_$name.log]
        set table [bitra::measure::read_table [file join $folder series_$name.data]]
        format %.2f [expr {[lindex [bitra::measure::column $table henry] 0] * 1e12}]
    }

    test bench-coupling-1 {a K line at the top couples two parts in two holders by their flattened names} -body {
        coupled plus.txt
    } -match glob -result {{\* Inductor couplings of *plus.txt} {k_la_lb l.xdut.xfirst.xla.lind l.xdut.xsecond.xlb.lind 0.25}}

    test bench-coupling-2 {the series inductance is L1 + L2 + 2M at +k and L1 + L2 - 2M at -k} -body {
        list [series_ph plus.txt] [series_ph minus.txt]
    } -result {600.00 400.00}

    test bench-coupling-3 {a missing, headless or garbled table fails and names its fault} -body {
        lmap table {none.txt headless.txt garbled.txt twice.txt past_one.txt} {
            catch {coupled $table} message
            regsub {^.*(not readable|naming its generator|line 2 is no|a second time).*$} $message {\1}
        }
    } -result {{not readable} {naming its generator} {line 2 is no} {a second time} {line 2 is no}}

    test bench-coupling-4 {a part that the netlists do not place, or place twice, fails} -body {
        list [catch {coupled unplaced.txt} first] $first \
            [catch {coupled plus.txt [list [file join $coupling twice.spice]]} second] $second
    } -match glob -result {1 {*place bitra_part_lx 0 times, not once*} 1 {*place bitra_part_la 2 times, not once*}}

    test bench-coupling-5 {ngspice fails a run whose K line names no inductor, and the bench runner stops} -body {
        set lines [list "Coupled to nothing" ".include [file join $coupling fixture.spice]" \
            "k_la_lx l.xdut.xfirst.xla.lind l.xdut.xsecond.xlx.lind 0.25" \
            ".control" "ac lin 1 1e9 1e9" ".endc" ".end"]
        bitra::bench::Write [file join $folder k_missing.sp] [join $lines \n]
        list [catch {bitra::bench::run [file join $folder k_missing.sp] [file join $folder k_missing.log]} message] \
            [string match "*ngspice failed on *k_missing.sp*" $message] \
            [regexp -line {^Fatal error: k_la_lx: coupling to non-existent inductor l.xdut.xsecond.xlx.lind} \
                [bitra::bench::Read [file join $folder k_missing.log]]]
    } -result {1 1 1}

    test bench-coupling-6 {the committed table couples each pair of the seven parts once, in the sparam and macro benches' names} -body {
        set names {}
        foreach target {macro drawn} {
            set bitra::bench::target $target
            set lines [lrange [bitra::bench::coupling_lines] 1 end]
            set parts [lsort -unique [concat {*}[lmap line $lines {lrange [split [lindex $line 0] _] 1 2}]]]
            lappend names [llength $lines] $parts [lsearch -inline -glob $lines k_l1_l2*]
        }
        set bitra::bench::target macro
        return $names
    } -cleanup {
        set bitra::bench::target macro
    } -match glob -result {21 {l1 l2 lb ld1 ld2 le lsh} {k_l1_l2 l.xdut.xresonator.xl1.lind l.xdut.xresonator.xl2.lind *} 21 {l1 l2 lb ld1 ld2 le lsh} {k_l1_l2 l.xresonator.xl1.lind l.xresonator.xl2.lind *}}
    # Drawn macro: word read-back, dummies, cones and composed nodesets

    variable cases [file join $root tests cases bench]

    proc case {name} {
        variable cases
        set channel [open [file join $cases $name] r]
        set text [read $channel]
        close $channel
        return $text
    }

    proc staged {name target} {
        variable cases
        variable folder
        file copy -force [file join $cases $name] [file join $folder $target]
    }

    proc starts {} {
        variable folder
        staged reference_5_1.data reference_5_1.data
        staged word_5_1.data word_reference_5_1.data
        staged reference_10_0.data reference_10_0.data
        staged word_10_0.data word_reference_10_0.data
        set reference [bitra::bench::reference_point $folder 5 1]
        set flipped [bitra::bench::reference_point $folder 10 0]
        bitra::bench::word_starts $reference $flipped {xdut.a t0 xdut.b t1 xdut.d det_en}
    }

    test bench-5 {a word read back as written passes, and one wrong line fails} -body {
        staged word_5_1.data word_5_1.data
        staged word_7_1.data word_7_1.data
        bitra::bench::check_word $folder word_5_1 1 5
        list [catch {bitra::bench::check_word $folder word_7_1 1 5} message] $message
    } -result {1 {bitra::bench: at code 5 with det 1, t1 sits at 1.00 of vdig, not at 0}}

    test bench-6 {a missing word file fails} -body {
        bitra::bench::check_word $folder word_none 1 5
    } -returnCodes error -match glob -result {*no file*word_none.data*}

    test bench-7 {a dummy npn13G2 on one net is dropped, with its continuation, and every other line kept} -body {
        set text ".subckt bitra_macro a vss\nX1 vss vss vss vss npn13g2 nx=1\nX2 vss vss\n+ vss vss npn13g2 nx=1\nX3 a vss vss vss npn13g2 nx=1\nX4 vss vss vss vss sg13_lv_nmos w=1u l=0.13u\n.ends"
        bitra::bench::drop_dummies $text
    } -result ".subckt bitra_macro a vss\nX3 a vss vss vss npn13g2 nx=1\nX4 vss vss vss vss sg13_lv_nmos w=1u l=0.13u\n.ends"

    test bench-8 {each moved node follows its bit's line, through gates, resistors and kit cells, and the rest follow det_en} -body {
        set moved {xdut.s0 xdut.n0 xdut.t0 xdut.g0 xdut.x8.1 xdut.keep0 xdut.s1 xdut.m1 xdut.t1 iref vb xinput.n1}
        set follows [bitra::bench::word_cones [case macro_cell.spice] {t0 s0 t1 s1} $moved det_en]
        lsort -stride 2 [dict get $follows]
    } -result {iref det_en vb det_en xdut.g0 t0 xdut.keep0 t0 xdut.m1 t1 xdut.n0 t0 xdut.s0 t0 xdut.s1 t1 xdut.t0 t0 xdut.t1 t1 xdut.x8.1 t0 xinput.n1 det_en}

    test bench-9 {a switch node that did not move stays out of the cones} -body {
        set follows [bitra::bench::word_cones [case macro_cell.spice] {t0 s0 t1 s1} {xdut.t0 xdut.g0 xdut.x0} det_en]
        dict get $follows xdut.x0
    } -result det_en

    test bench-10 {a node on a gate of both bits fails} -body {
        bitra::bench::word_cones [case mixed_cell.spice] {t0 s0 t1 s1} {xdut.s0 xdut.n0 xdut.s1 xdut.m1 xdut.q} det_en
    } -returnCodes error -match glob -result {*node xdut.q follows t0 and t1*}

    test bench-11 {a storage node missing from the netlist fails} -body {
        bitra::bench::word_cones [case macro_cell.spice] {t0 s0 t1 s9} {xdut.s0} det_en
    } -returnCodes error -match glob -result {*storage node s9 of t1 is not in the netlist*}

    test bench-12 {the start values hold every node but branch currents and nodes at 0 V at both points} -body {
        starts
    } -result {supply {{} 0 1.8 1.8} xdut.a {t0 1 1.2 0.0002} xdut.b {t1 0 0.0001 1.2} xdut.d {det_en 1 0.9 0.3} xdut.c {{} 0 0.5 0.5}}

    test bench-13 {a moved node takes the reference whose bit agrees with the code, in both orders of bits} -body {
        set starts [starts]
        set values {}
        foreach {code det} {5 1 4 1 15 1 7 1 8 1 5 0} {
            set word [bitra::bench::start_values $starts $code $det]
            lappend values [dict get $word xdut.a] [dict get $word xdut.b] [dict get $word xdut.d]
        }
        set values
    } -result {1.2 0.0001 0.9 0.0002 0.0001 0.9 1.2 1.2 0.9 1.2 1.2 0.9 0.0002 0.0001 0.9 1.2 0.0001 0.3}

    test bench-14 {reference words that agree in a moved node's line fail} -body {
        set reference [dict create code 5 det 1 values [bitra::bench::op_table [file join $cases reference_5_1.data]]]
        set flipped [dict create code 7 det 0 values [bitra::bench::op_table [file join $cases reference_10_0.data]]]
        bitra::bench::word_starts $reference $flipped {xdut.a t0}
    } -returnCodes error -match glob -result {*reference words agree in t0*}

    test bench-14.1 {each node gets a start element at its value, after the element's own check} -body {
        lrange [bitra::bench::start_lines [dict create xdut.a 1.2 supply 1.8]] 3 end
    } -result {{nstart_check start_check start_value target=0} {nstart0 xdut.a start_value target=1.2} {nstart1 supply start_value target=1.8}}

    test bench-14.2 {only the start values that change are altered, by their elements' order} -body {
        set starts [starts]
        bitra::bench::start_alters [bitra::bench::start_values $starts 5 1] [bitra::bench::start_values $starts 6 0]
    } -result {{alter nstart1 target = 0.0002} {alter nstart2 target = 1.2} {alter nstart3 target = 0.3}}

    test bench-14.3 {a start value for a node that has no element fails} -body {
        bitra::bench::start_alters [dict create xdut.a 1.2] [dict create xdut.a 1.2 xdut.q 0.5]
    } -returnCodes error -match glob -result {*node xdut.q has no start element*}

    test bench-14.4 {the check node at 1 V passes, and one held at 0 V fails} -body {
        bitra::bench::Write [file join $folder start_good.data] " v(vdig) v(start_check)\n 1.2 1.0000000e+00"
        bitra::bench::Write [file join $folder start_held.data] " v(vdig) v(start_check)\n 1.2 9.9900000e-07"
        bitra::bench::check_start $folder start_good
        list [catch {bitra::bench::check_start $folder start_held} message] $message
    } -result {1 {bitra::bench: in start_held the start elements' check node sits at 9.99e-07 V, not 1 V, so a start element held its node}}

    test bench-14.5 {a word file without the check node fails} -body {
        staged word_5_1.data word_plain.data
        bitra::bench::check_start $folder word_plain
    } -returnCodes error -match glob -result {*v(start_check)*}

    test bench-14.7 {the nodes of an npn13G2 are held but the rails, a port by its own name} -body {
        bitra::bench::held_nodes [string map {"X18 vdd iref" "X18 vb iref"} [case macro_cell.spice]]
    } -result {iref xdut.vb}

    test bench-14.8 {a held node that the word does not move gets a nodeset, and every other node a start element} -body {
        lassign [bitra::bench::split_starts [starts] {supply xdut.a}] nodesets pinned
        list $nodesets [dict keys $pinned]
    } -result {{{.nodeset v(supply)=1.8}} {xdut.a xdut.b xdut.d xdut.c}}

    test bench-14.6 {a corner parameter is read from signoff's header, and a missing one fails} -body {
        bitra::bench::Write [file join $folder header.spice] "* typ\n.option seed=1\n.temp 27\n.param vdd=1.8\n.param vdig=1.08"
        set ::env(SIGNOFF_HEADER) [file join $folder header.spice]
        list [bitra::bench::corner_param vdig] [catch {bitra::bench::corner_param vbias} message] $message
    } -cleanup {
        unset ::env(SIGNOFF_HEADER)
    } -result {1.08 1 {bitra::bench: signoff's header */header.spice sets no .param vbias}} -match glob

    test bench-15 {a reference point reads its word back and its table} -body {
        staged reference_5_1.data reference_5_1.data
        staged word_5_1.data word_reference_5_1.data
        set point [bitra::bench::reference_point $folder 5 1]
        list [dict get $point code] [dict get $point det] [dict keys [dict get $point values]] [dict get $point values xdut.a]
    } -result {5 1 {supply xdut.a xdut.b xdut.d xdut.c xdut.z vport1#branch} 1.2}

    test bench-16 {a missing reference table fails} -body {
        staged word_5_1.data word_reference_5_1.data
        file delete [file join $folder reference_5_1.data]
        bitra::bench::reference_point $folder 5 1
    } -returnCodes error -match glob -result {*no operating point file*reference_5_1.data*}

    test bench-17 {a garbled reference table fails} -body {
        staged word_5_1.data word_reference_5_1.data
        staged reference_short.data reference_5_1.data
        bitra::bench::reference_point $folder 5 1
    } -returnCodes error -match glob -result {*names 5 vectors and holds 3 values*}

    test bench-18 {a reference table with a value that is no number fails} -body {
        staged word_5_1.data word_reference_5_1.data
        staged reference_nan.data reference_5_1.data
        bitra::bench::reference_point $folder 5 1
    } -returnCodes error -match glob -result {*holds 'nan' for xdut.b, which is no number*}

    test bench-19 {a reference point whose word is wrong fails} -body {
        staged reference_5_1.data reference_5_1.data
        staged word_7_1.data word_reference_5_1.data
        bitra::bench::reference_point $folder 5 1
    } -returnCodes error -match glob -result {*at code 5 with det 1, t1 sits at 1.00 of vdig*}

    test bench-20 {every gmin stepping in a log counts} -body {
        bitra::bench::stepped_points "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nNote: Starting spice3 gmin stepping\n"
    } -result 2

    test bench-21 {a detector-on code gives S21 at 40 GHz from its one-point sweep, its word read back} -body {
        staged search_1_3.data search_1_3.data
        staged word_1_3.data word_1_3.data
        bitra::bench::macro_at40 $folder 3
    } -result 22.3135

    test bench-22 {a detector-on sweep of more than the one point fails} -body {
        staged search_1_6.data search_1_6.data
        staged word_1_6.data word_1_6.data
        bitra::bench::macro_at40 $folder 6
    } -returnCodes error -match glob -result {*sweep of code 6 is not the one point at 40 GHz*}

    cleanupTests
}
namespace delete ::bitra_bench_test
