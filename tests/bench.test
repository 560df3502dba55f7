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

    cleanupTests
}
namespace delete ::bitra_bench_test
