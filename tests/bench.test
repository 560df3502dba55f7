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

    cleanupTests
}
namespace delete ::bitra_bench_test
