# Tests of the README's make commands on a fresh copy of the project

package require tcltest 2.5
namespace eval ::bitra_make_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $root build tests make]

    proc tool {name} {
        set path [auto_execok $name]
        if {$path eq ""} {
            error "$name is not on PATH"
        }
        lindex $path 0
    }

    # Fresh copy
    # We copy the working copy of every file git would commit (tracked, or new
    # and not ignored), so that a change is tested before it is committed.
    # Files deleted in the working tree and everything in build/ stay out.
    proc fresh_copy {} {
        variable root
        variable scratch
        set tree [file join $scratch tree]
        file delete -force $scratch
        file mkdir $tree [file join $scratch home]
        set listing [exec [tool git] -C $root ls-files -z --cached --others --exclude-standard]
        foreach path [lsort -unique [split [string trimright $listing \0] \0]] {
            set source [file join $root $path]
            if {[string match build/* $path] || ![file exists $source]} {
                continue
            }
            file mkdir [file dirname [file join $tree $path]]
            file copy $source [file join $tree $path]
        }
        if {![file exists [file join $tree Makefile]]} {
            error "git listed no Makefile in $root"
        }
        return $tree
    }

    # Dry run with an empty HOME
    # Only PATH and PDK_ROOT are passed on, so that the MAKEFLAGS of a make
    # that runs these tests, or a tool variable in the caller's environment,
    # cannot change what is printed.
    proc dry_run {tree target} {
        variable scratch
        set environment [list PATH=$::env(PATH) HOME=[file join $scratch home]]
        if {[info exists ::env(PDK_ROOT)]} {
            lappend environment PDK_ROOT=$::env(PDK_ROOT)
        }
        if {[catch {exec [tool env] -i {*}$environment [tool make] --no-print-directory -C $tree -n $target 2>@1} output]} {
            error "make -n $target failed: $output"
        }
        # One line for each command, continuations joined
        split [regsub -all {\\\n\s*} $output " "] \n
    }

    # Names of the steps in the order of their first lines; every step must appear
    proc steps {lines patterns} {
        set found {}
        dict for {name pattern} $patterns {
            set index [lsearch -regexp $lines $pattern]
            if {$index < 0} {
                error "no line of the dry run is the $name step"
            }
            lappend found [list $index $name]
        }
        lmap pair [lsort -integer -index 0 $found] {lindex $pair 1}
    }

    variable patterns {
        rtl {^iverilog .*-o build/rtl/bitra_ctrl\.vvp}
        layout {(^|[ ;&])magic .*layout/bitra_core\.tcl}
        bias {(^|[ ;&])magic .*layout/bitra_bias\.tcl}
        signoff {^signoff sim signoff/bitra\.toml tester\M}
        tests {^tclsh tests/all\.tcl}
        flow {^tclsh flow/flow\.tcl build/flow}
        macro {(^|[ ;&])magic .*layout/bitra_macro\.tcl}
        readback {^tclsh scripts/lef_pins\.tcl --lef build/macro/bitra_macro\.lef}
        start {^openvaf benches/start_value\.va -o build/osdi/start_value\.osdi}
    }
    variable tree [fresh_copy]

    test make-1 {make tester on a fresh clone builds the RTL and draws both layouts before signoff starts} -body {
        steps [dry_run $tree tester] [dict filter $patterns key rtl layout bias signoff]
    } -result {rtl layout bias signoff}

    test make-2 {make test on a fresh clone builds the RTL before the tests run} -body {
        steps [dry_run $tree test] [dict filter $patterns key rtl tests]
    } -result {rtl tests}

    test make-3 {a dry run that never draws the layout is refused} -body {
        steps [list "iverilog -g2012 -Wall -s bitra_ctrl_cosim -o build/rtl/bitra_ctrl.vvp rtl/bitra_ctrl.sv" \
            "signoff sim signoff/bitra.toml tester --corner typ --samples 0"] \
            [dict filter $patterns key rtl layout signoff]
    } -returnCodes error -result {no line of the dry run is the layout step}

    test make-4 {a layout drawn after signoff has started is out of order} -body {
        steps [list "signoff sim signoff/bitra.toml tester --corner typ --samples 0" \
            "cd build/layout && magic -dnull -noconsole -rcfile kit.magicrc /project/layout/bitra_core.tcl < /dev/null"] \
            [dict filter $patterns key layout signoff]
    } -result {signoff layout}

    test make-6 {make macro on a fresh clone runs the flow and draws the core and the bias before it assembles the macro and reads its LEF back} -body {
        set order [steps [dry_run $tree macro] [dict filter $patterns key flow layout bias macro readback]]
        list [lsort [lrange $order 0 2]] [lrange $order 3 4]
    } -result {{bias flow layout} {macro readback}}

    test make-7 {make macro on a fresh clone builds the macro bench's start element} -body {
        steps [dry_run $tree macro] [dict filter $patterns key start]
    } -result {start}

    test make-5 {an unknown target fails the dry run} -body {
        dry_run $tree missing-target
    } -returnCodes error -match glob -result {make -n missing-target failed: *No rule to make target*missing-target*}

    file delete -force $scratch
    cleanupTests
}
namespace delete ::bitra_make_test
