# Icarus runs of the controller testbenches and the figures of their summaries

package require Tcl 8.6
package provide bitra::logic 1.0

namespace eval bitra::logic {
    namespace export run summary figures

    # Counts on each testbench's summary line, in order, the count of checks
    # first
    variable fields {
        bitra_ctrl_tb {checks failures}
        bitra_ctrl_reset_tb {samples {unknown output bits} {wrong output bits}}
    }
}

proc bitra::logic::Fail {message} {
    return -code error -level 2 -errorcode {BITRA LOGIC} "bitra::logic: $message"
}

# Runs a tool in folder with its output in log, and returns the output. A
# tool that is missing or exits non-zero fails.
proc bitra::logic::run {folder log tool args} {
    set path [auto_execok $tool]
    if {$path eq ""} {
        Fail "$tool is not on PATH"
    }
    set log [file join [file normalize $folder] $log]
    set here [pwd]
    cd $folder
    try {
        exec {*}$path {*}$args > $log 2>@1
    } trap CHILDSTATUS {- options} {
        Fail "$tool exited with status [lindex [dict get $options -errorcode] 2], see $log"
    } trap CHILDKILLED {- options} {
        Fail "$tool was killed ([lindex [dict get $options -errorcode] 2]), see $log"
    } on error message {
        Fail "$tool could not be run: $message"
    } finally {
        cd $here
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return $text
}

# The counts of a testbench's one summary line, such as
# "bitra_ctrl_tb summary: 1200 checks, 0 failures", as a dict by field name.
# A summary that is missing, repeated or garbled fails, as does one that
# counts no checks, and error lines beside a summary that counts nothing
# wrong.
proc bitra::logic::summary {text testbench} {
    variable fields
    if {![dict exists $fields $testbench]} {
        Fail "no summary is known for testbench \"$testbench\""
    }
    set names [dict get $fields $testbench]

    set lines [regexp -all -inline -line "^$testbench summary:.*\$" $text]
    if {[llength $lines] == 0} {
        Fail "$testbench printed no summary line"
    }
    if {[llength $lines] > 1} {
        Fail "$testbench printed [llength $lines] summary lines"
    }
    set line [string trimright [lindex $lines 0]]

    set pattern "^$testbench summary:"
    foreach name $names {
        append pattern " (\[0-9\]+) $name,"
    }
    set pattern "[string trimright $pattern ,]\$"
    set counts [lrange [regexp -inline $pattern $line] 1 end]
    if {[llength $counts] != [llength $names]} {
        Fail "garbled summary from $testbench: \"$line\""
    }

    set result [dict create]
    foreach name $names count $counts {
        dict set result $name [scan $count %d]
    }
    set total [dict get $result [lindex $names 0]]
    if {$total == 0} {
        Fail "$testbench made no [lindex $names 0]"
    }
    set wrong 0
    foreach name [lrange $names 1 end] {
        incr wrong [dict get $result $name]
    }
    if {$wrong == 0 && [regexp -line "^$testbench error:" $text]} {
        Fail "$testbench printed errors but its summary counts none"
    }
    return $result
}

# Figures of the logic bench: failures of the self-checking bench with the
# reset test's wrong output bits, and the reset test's unknown output bits
proc bitra::logic::figures {bench_text reset_text} {
    set bench [summary $bench_text bitra_ctrl_tb]
    set reset [summary $reset_text bitra_ctrl_reset_tb]
    if {[dict get $bench failures] > [dict get $bench checks]} {
        Fail "bitra_ctrl_tb counts more failures than checks"
    }
    dict create \
        failures [expr {[dict get $bench failures] + [dict get $reset {wrong output bits}]}] \
        unknown_outputs [dict get $reset {unknown output bits}] \
        checks [dict get $bench checks] \
        samples [dict get $reset samples]
}
