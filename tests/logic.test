# Tests of bitra::logic and the logic bench

package require tcltest 2.5
namespace eval ::bitra_logic_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    lappend ::auto_path [file join $root lib]
    package require bitra::logic 1.0

    variable folder [file join $root build logic_test]
    file delete -force $folder
    file mkdir $folder

    variable bench_text "VCD info: nothing dumped\nbitra_ctrl_tb summary: 1200 checks, 0 failures\n"
    variable reset_text "bitra_ctrl_reset_tb summary: 640 samples, 0 unknown output bits, 0 wrong output bits\n"

    # Summaries

    test logic-1.1 {a summary reads as its counts} -body {
        bitra::logic::summary $bench_text bitra_ctrl_tb
    } -result {checks 1200 failures 0}

    test logic-1.2 {counts of 2 and 10 read as 2 and 10, with errors listed above} -body {
        set text "bitra_ctrl_tb error: trim is 00101, expected 01000 at 95 ns\n"
        append text "bitra_ctrl_tb error: det_en is 00001, expected 00000 at 95 ns\n"
        append text "bitra_ctrl_tb summary: 10 checks, 2 failures\n"
        bitra::logic::summary $text bitra_ctrl_tb
    } -result {checks 10 failures 2}

    test logic-1.3 {the reset test's summary reads field by field} -body {
        bitra::logic::summary \
            "bitra_ctrl_reset_tb error: clock mode 1\nbitra_ctrl_reset_tb summary: 640 samples, 3 unknown output bits, 1 wrong output bits" \
            bitra_ctrl_reset_tb
    } -result {samples 640 {unknown output bits} 3 {wrong output bits} 1}

    test logic-1.4 {a missing summary fails} -body {
        bitra::logic::summary "bitra_ctrl_tb error: time-out at 1000000 ns\n" bitra_ctrl_tb
    } -returnCodes error -result {bitra::logic: bitra_ctrl_tb printed no summary line}

    test logic-1.5 {the other testbench's summary is not taken} -body {
        bitra::logic::summary $reset_text bitra_ctrl_tb
    } -returnCodes error -result {bitra::logic: bitra_ctrl_tb printed no summary line}

    test logic-1.6 {a summary that does not start its line is not taken} -body {
        bitra::logic::summary "# bitra_ctrl_tb summary: 1200 checks, 0 failures" bitra_ctrl_tb
    } -returnCodes error -result {bitra::logic: bitra_ctrl_tb printed no summary line}

    test logic-1.7 {a duplicated summary fails} -body {
        bitra::logic::summary "$bench_text$bench_text" bitra_ctrl_tb
    } -returnCodes error -result {bitra::logic: bitra_ctrl_tb printed 2 summary lines}

    test logic-1.8 {garbled counts fail} -body {
        set refused 0
        foreach line {
            {bitra_ctrl_tb summary: 12x0 checks, 0 failures}
            {bitra_ctrl_tb summary: 1200 checks, -1 failures}
            {bitra_ctrl_tb summary: 1200 checks, 0.5 failures}
            {bitra_ctrl_tb summary: 1200 checks, failures}
            {bitra_ctrl_tb summary: 1200 checks}
            {bitra_ctrl_tb summary: 1200 checks, 0 failures, 3 more}
            {bitra_ctrl_tb summary: 0 failures, 1200 checks}
            {bitra_ctrl_tb summary:}
        } {
            if {[catch {bitra::logic::summary $line bitra_ctrl_tb} message]
                    && [string match {bitra::logic: garbled summary from bitra_ctrl_tb*} $message]} {
                incr refused
            }
        }
        set refused
    } -result 8

    test logic-1.9 {a bench that made no checks fails} -body {
        bitra::logic::summary "bitra_ctrl_tb summary: 0 checks, 0 failures" bitra_ctrl_tb
    } -returnCodes error -result {bitra::logic: bitra_ctrl_tb made no checks}

    test logic-1.10 {a reset test with no samples fails} -body {
        bitra::logic::summary "bitra_ctrl_reset_tb summary: 0 samples, 0 unknown output bits, 0 wrong output bits" \
            bitra_ctrl_reset_tb
    } -returnCodes error -result {bitra::logic: bitra_ctrl_reset_tb made no samples}

    test logic-1.11 {error lines beside a summary that counts none fail} -body {
        bitra::logic::summary "bitra_ctrl_tb error: cfg_out is 00001, expected 00000 at 45 ns\n$bench_text" \
            bitra_ctrl_tb
    } -returnCodes error -result {bitra::logic: bitra_ctrl_tb printed errors but its summary counts none}

    test logic-1.12 {an unknown testbench fails} -body {
        bitra::logic::summary $bench_text ctrl_tb
    } -returnCodes error -result {bitra::logic: no summary is known for testbench "ctrl_tb"}

    # Figures

    test logic-2.1 {failures add the reset test's wrong bits, and unknown bits stand apart} -body {
        set figures [bitra::logic::figures \
            "bitra_ctrl_tb error: trim\nbitra_ctrl_tb summary: 900 checks, 2 failures" \
            "bitra_ctrl_reset_tb error: x\nbitra_ctrl_reset_tb summary: 640 samples, 7 unknown output bits, 4 wrong output bits"]
        list [dict get $figures failures] [dict get $figures unknown_outputs]
    } -result {6 7}

    test logic-2.2 {a clean run gives zero figures and its counts} -body {
        bitra::logic::figures $bench_text $reset_text
    } -result {failures 0 unknown_outputs 0 checks 1200 samples 640}

    test logic-2.3 {a missing reset summary fails the figures} -body {
        bitra::logic::figures $bench_text ""
    } -returnCodes error -result {bitra::logic: bitra_ctrl_reset_tb printed no summary line}

    test logic-2.4 {more failures than checks fail} -body {
        bitra::logic::figures "bitra_ctrl_tb error: x\nbitra_ctrl_tb summary: 3 checks, 4 failures" $reset_text
    } -returnCodes error -result {bitra::logic: bitra_ctrl_tb counts more failures than checks}

    # Runs

    test logic-3.1 {a missing tool fails} -body {
        bitra::logic::run $folder missing.log bitra_no_such_tool -V
    } -returnCodes error -result {bitra::logic: bitra_no_such_tool is not on PATH}

    test logic-3.2 {a tool that exits non-zero fails, and its output is kept} -body {
        set failed [catch {bitra::logic::run $folder status.log sh -c {echo partial; exit 3}} message]
        list $failed [string match {*exited with status 3*} $message] \
            [string trim [tcltest::viewFile [file join $folder status.log]]]
    } -result {1 1 partial}

    test logic-3.3 {a tool's output is returned} -body {
        string trim [bitra::logic::run $folder echo.log sh -c {echo one; echo two >&2}]
    } -result "one\ntwo"

    # The bench on the RTL

    proc bench {{folder_name ""}} {
        variable root
        set command [list [info nameofexecutable] [file join $root benches logic.tcl]]
        if {$folder_name eq ""} {
            set command [list env -u SIGNOFF_DIR {*}$command]
        } else {
            set command [list env SIGNOFF_DIR=$folder_name {*}$command]
        }
        set status [catch {exec {*}$command 2>@1} output]
        list $status $output
    }

    test logic-4.1 {the bench passes on the RTL and prints its two figures} -body {
        set bench_folder [file join $folder bench]
        file mkdir $bench_folder
        lassign [bench $bench_folder] status output
        list $status [regexp -all -inline -line {^\w+ = .*$} $output]
    } -result {0 {{failures = 0} {unknown_outputs = 0}}}

    test logic-4.2 {the bench fails and prints no figure without SIGNOFF_DIR} -body {
        lassign [bench] status output
        list $status [regexp -line {^\w+ = } $output]
    } -result {1 0}

    cleanupTests
}
namespace delete ::bitra_logic_test
