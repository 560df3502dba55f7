# Runs every tests/*.test and holds the outcome to tests/known_misses.txt

package require tcltest 2.5

namespace eval ::bitra::runner {
    variable here [file dirname [file normalize [info script]]]
    variable outcomes {}
    variable finished {}
}

set ::bitra::runner::scratch [file join [file dirname $::bitra::runner::here] build tests]
file mkdir $::bitra::runner::scratch
tcltest::configure -testdir $::bitra::runner::here -singleproc 1 -tmpdir $::bitra::runner::scratch
tcltest::configure {*}$argv

# Listed misses

proc ::bitra::runner::misses {path} {
    set misses {}
    set channel [open $path r]
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            close $channel
            error "$path line $number lists a test without a reason"
        }
        dict set misses $name $reason
    }
    close $channel
    return $misses
}

# Outcome of each test
#
# The wrappers are installed before any test file imports tcltest, so every
# file's test and cleanupTests are these. The original test is called one level
# up to keep its bodies in the test file's own scope.

rename ::tcltest::test ::tcltest::OriginalTest
proc ::tcltest::test {name description args} {
    variable numTests
    set before [list $numTests(Passed) $numTests(Failed) $numTests(Skipped)]
    set code [catch {uplevel 1 [list ::tcltest::OriginalTest $name $description {*}$args]} result options]
    foreach outcome {passed failed skipped} index {Passed Failed Skipped} count $before {
        if {$numTests($index) > $count} {
            lappend ::bitra::runner::outcomes [list [file tail [info script]] $name $outcome]
        }
    }
    return -options $options $result
}

rename ::tcltest::cleanupTests ::tcltest::OriginalCleanupTests
proc ::tcltest::cleanupTests {{calledFromAllFile 0}} {
    if {!$calledFromAllFile} {
        lappend ::bitra::runner::finished [file normalize [info script]]
    }
    uplevel 1 [list ::tcltest::OriginalCleanupTests $calledFromAllFile]
}

# Run

tcltest::runAllTests

namespace eval ::bitra::runner {
    variable status 0
    if {[catch {misses [file join $here known_misses.txt]} listed]} {
        puts "cannot read the listed misses: $listed"
        set listed {}
        set status 1
    }

    set passed 0
    set failed 0
    set misses 0
    set skipped 0
    set seen {}
    puts ""
    foreach outcome $outcomes {
        lassign $outcome file name result
        dict set seen $name 1
        switch -- $result {
            passed {
                incr passed
                if {[dict exists $listed $name]} {
                    puts "listed miss now passes: $name"
                }
            }
            failed {
                incr failed
                if {[dict exists $listed $name]} {
                    puts "listed miss: $name ([dict get $listed $name])"
                    incr misses
                } else {
                    puts "failed: $name ($file)"
                    set status 1
                }
            }
            skipped {
                incr skipped
                puts "skipped: $name ($file)"
                set status 1
            }
        }
    }
    dict for {name reason} $listed {
        if {![dict exists $seen $name]} {
            puts "listed miss not run: $name"
        }
    }

    # A file that stops early never reaches its cleanupTests
    foreach file [lsort [tcltest::getMatchingFiles]] {
        if {[file normalize $file] ni $finished} {
            puts "file error: [file tail $file] stopped before its end"
            incr failed
            set status 1
        }
    }
    if {$passed + $failed == 0} {
        puts "no tests ran"
        set status 1
    }

    set summary "$passed passed, $failed failed"
    if {$skipped} {
        append summary ", $skipped skipped"
    }
    if {$misses} {
        append summary " ($misses of the failed are listed misses)"
    }
    puts $summary
    exit $status
}
