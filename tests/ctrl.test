# Trim controller: RTL in Icarus, then in ngspice d_cosim behind the kit's buffers

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ctrl_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable vdig 1.2
    variable load 300f
    variable run_folder [file join \
        [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] bitra-ctrl-[pid]]
}
lappend auto_path [file join $ctrl_test::root lib]
package require bitra::stimulus
package require bitra::bench

# Tools and runs

proc ctrl_test::tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        error "$name is not on PATH"
    }
    return [lindex $path 0]
}

# Runs a command in a folder with its output in a log, and fails on a
# non-zero exit
proc ctrl_test::run {folder log args} {
    set here [pwd]
    cd $folder
    try {
        exec {*}$args > $log 2>@1
    } trap CHILDSTATUS {- options} {
        error "[lindex $args 0] exited with [lindex [dict get $options -errorcode] 2], see [file join $folder $log]"
    } trap CHILDKILLED {- options} {
        error "[lindex $args 0] was killed ([lindex [dict get $options -errorcode] 2]), see [file join $folder $log]"
    } finally {
        cd $here
    }
    set channel [open [file join $folder $log]]
    set text [read $channel]
    close $channel
    return $text
}

proc ctrl_test::folder {name} {
    variable run_folder
    set folder [file join $run_folder $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# make checks that the compiled RTL is newer than its sources
proc ctrl_test::compiled_rtl {} {
    variable root
    variable run_folder
    tool iverilog
    file mkdir $run_folder
    if {[auto_execok make] ne ""} {
        run $root [file join $run_folder make.log] [tool make] -f mk/rtl.mk rtl
    } else {
        file mkdir [file join $root build rtl]
        run $root [file join $run_folder iverilog.log] [tool iverilog] -g2012 -s bitra_ctrl_cosim \
            -o build/rtl/bitra_ctrl.vvp rtl/bitra_ctrl.sv rtl/bitra_ctrl_cosim.sv
    }
    set vvp [file join $root build rtl bitra_ctrl.vvp]
    if {![file exists $vvp]} {
        error "the RTL build left no $vvp"
    }
    return $vvp
}

# Runs the Icarus testbench on rtl_file and returns its verdict, PASS or FAIL
proc ctrl_test::testbench {name rtl_file} {
    variable root
    set folder [folder $name]
    run $folder compile.log [tool iverilog] -g2012 -Wall -o ctrl_tb.vvp \
        $rtl_file [file join $root tests cases ctrl_tb.sv]
    set text [run $folder run.log [tool vvp] -n ctrl_tb.vvp]
    set verdicts [regexp -all -inline -line {^ctrl_tb (PASS|FAIL) .*$} $text]
    if {[llength $verdicts] != 2} {
        error "no single verdict line from the testbench, see [file join $folder run.log]"
    }
    return [lindex $verdicts 1]
}

# Deck

proc ctrl_test::deck {folder code det_req test_mode} {
    variable root
    variable vdig
    variable load
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    set stop [expr {[bitra::stimulus::write_done] + 5e-9}]

    set lines [list \
        "* bitra_ctrl in d_cosim with its output buffers, code $code" \
        ".lib [file join $kit libs.tech ngspice models cornerMOSlv.lib] mos_tt" \
        ".include [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]" \
        ".include [file join $root circuits ctrl_io.spice]" \
        "" \
        ".param vdig=$vdig" \
        "Vvdig vdig 0 {vdig}" \
        "Vvss vss 0 0" \
        ""]
    lappend lines {*}[bitra::stimulus::logic $code $det_req $test_mode ctrl.vvp \
        {trim3 trim2 trim1 trim0} det_en]
    lappend lines "" "* Switch gate loads"
    foreach pin {trim3 trim2 trim1 trim0} {
        lappend lines "C$pin $pin vss $load"
    }
    lappend lines "Cdet_en det_en vss 50f"
    lappend lines "" \
        ".options method=gear reltol=1e-4" \
        ".control" \
        "tran 100p $stop" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata pins.txt v(trim3) v(trim2) v(trim1) v(trim0) v(det_en) v(cfg_out)" \
        ".endc" \
        ".end"

    set channel [open [file join $folder deck.sp] w]
    puts $channel [join $lines \n]
    close $channel
    return $stop
}

# Reads the wrdata table into a dict of columns, time first
proc ctrl_test::table {path stop} {
    if {![file exists $path]} {
        error "ngspice wrote no $path"
    }
    set channel [open $path]
    set names [regsub -all {v\(([^)]*)\)} [gets $channel] {\1}]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    while {[gets $channel line] >= 0} {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != [llength $names]} {
            close $channel
            error "garbled row in $path: $line"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                close $channel
                error "garbled value \"$value\" in $path"
            }
            dict lappend columns $name $value
        }
    }
    close $channel
    set last [lindex [dict get $columns time] end]
    if {$last eq "" || $last < 0.999 * $stop} {
        error "the transient in $path stops at $last s, before $stop s"
    }
    return $columns
}

proc ctrl_test::value_at {columns name time} {
    set times [dict get $columns time]
    set values [dict get $columns $name]
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0 || $index >= [llength $times] - 1} {
        error "$time s is outside the transient"
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}
}

# 0 or 1 within 10 % of a rail, X between
proc ctrl_test::level {volts} {
    variable vdig
    if {$volts < 0.1 * $vdig} {
        return 0
    } elseif {$volts > 0.9 * $vdig} {
        return 1
    }
    return X
}

proc ctrl_test::pins_at {columns time} {
    set bits ""
    foreach pin {trim3 trim2 trim1 trim0} {
        append bits [level [value_at $columns $pin $time]]
    }
    list $bits [level [value_at $columns det_en $time]]
}

# Runs one write and reads the pins after reset, during the write (cfg_out)
# and after the update
proc ctrl_test::simulate {name code det_req test_mode} {
    set folder [folder $name]
    file link -symbolic [file join $folder ctrl.vvp] [compiled_rtl]
    # the bridges and d_cosim come from the code models of ngspice's own spinit
    bitra::bench::spiceinit $folder
    set stop [deck $folder $code $det_req $test_mode]
    set log [run $folder ngspice.log [tool ngspice] -b deck.sp]
    # ngspice exits 0 and runs to the end with a missing or garbled vvp, or one
    # whose port widths differ, so the log is searched as well
    foreach pattern {
        {^.*unable to open.*$} {^.*syntax error.*$} {^.*mismatched XSPICE/co-simulator.*$}
        {^\s*error\y.*$} {^.*timestep too small.*$} {^.*fatal.*$}
    } {
        if {[regexp -nocase -line $pattern $log line]} {
            error "ngspice: \"$line\", see [file join $folder ngspice.log]"
        }
    }
    set columns [table [file join $folder pins.txt] $stop]

    set readback ""
    foreach time [bitra::stimulus::readback_times] {
        append readback [level [value_at $columns cfg_out $time]]
    }
    set peak 0.0
    foreach volts [dict get $columns det_en] {
        set peak [expr {max($peak, $volts)}]
    }
    dict create \
        reset [pins_at $columns [bitra::stimulus::reset_done]] \
        readback $readback \
        write [pins_at $columns [bitra::stimulus::write_done]] \
        det_en_peak [level $peak]
}

# Stimulus arguments

test ctrl-stimulus-1 {a code above 15 is refused} -body {
    bitra::stimulus::sources 16 0 1
} -returnCodes error -match glob -result {*code must be an integer from 0 to 15*}

test ctrl-stimulus-2 {a negative code is refused} -body {
    bitra::stimulus::logic -1 0 1 ctrl.vvp {trim3 trim2 trim1 trim0} det_en
} -returnCodes error -match glob -result {*code must be an integer from 0 to 15*}

test ctrl-stimulus-3 {a code that is not a decimal integer is refused} -body {
    set refused {}
    foreach code {5.0 0x5 five {} {5 6}} {
        if {[catch {bitra::stimulus::sources $code 0 1}]} {
            lappend refused $code
        }
    }
    llength $refused
} -result 5

test ctrl-stimulus-4 {det_req and test_mode take only 0 or 1} -body {
    list [catch {bitra::stimulus::sources 5 2 1}] [catch {bitra::stimulus::sources 5 1 high}]
} -result {1 1}

test ctrl-stimulus-5 {an upper-case vvp path is refused} -body {
    bitra::stimulus::cosim Build/ctrl.vvp
} -returnCodes error -match glob -result {*lower case*}

test ctrl-stimulus-6 {the buffers need four distinct trim nodes} -body {
    list [catch {bitra::stimulus::buffers {trim3 trim2 trim1} det_en}] \
        [catch {bitra::stimulus::buffers {trim3 trim2 trim1 trim3} det_en}] \
        [catch {bitra::stimulus::buffers {trim3 trim2 trim1 trim0} {det en}}]
} -result {1 1 1}

test ctrl-stimulus-7 {sources swing to the vdig parameter} -body {
    set lines [join [bitra::stimulus::sources 5 1 1] \n]
    list [regexp {\{vdig\}} $lines] [regexp {\y1\.2\y} $lines]
} -result {1 0}

# RTL in Icarus

test ctrl-rtl-1 {the self-checking testbench passes} -body {
    ctrl_test::testbench rtl [file join $ctrl_test::root rtl bitra_ctrl.sv]
} -result PASS

test ctrl-rtl-2 {the testbench catches a register that shifts LSB first} -body {
    set channel [open [file join $ctrl_test::root rtl bitra_ctrl.sv]]
    set text [read $channel]
    close $channel
    if {![regsub {shift <= \{shift\[3:0\], cfg_data\};} $text {shift <= {cfg_data, shift[4:1]};} text]} {
        error "the shift statement of rtl/bitra_ctrl.sv was not found"
    }
    set folder [ctrl_test::folder lsb_first]
    set mutant [file join $folder bitra_ctrl_lsb_first.sv]
    set channel [open $mutant w]
    puts -nonewline $channel $text
    close $channel
    ctrl_test::testbench lsb_first_run $mutant
} -result FAIL

# RTL in d_cosim with the buffers at transistor level

test ctrl-cosim-1 {code 5 with det_req in test mode, after reset at code 8} -body {
    ctrl_test::simulate code5 5 1 1
} -result {reset {1000 0} readback 01000 write {0101 1} det_en_peak 1}

test ctrl-cosim-2 {det_en stays low with test_mode low} -body {
    ctrl_test::simulate test_mode_low 10 1 0
} -result {reset {1000 0} readback 01000 write {1010 0} det_en_peak 0}

test ctrl-cosim-3 {code 0 with det_req} -body {
    ctrl_test::simulate code0 0 1 1
} -result {reset {1000 0} readback 01000 write {0000 1} det_en_peak 1}

test ctrl-cosim-4 {code 15 without det_req} -body {
    ctrl_test::simulate code15 15 0 1
} -result {reset {1000 0} readback 01000 write {1111 0} det_en_peak 0}

# Keep the run folder when something failed
if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $ctrl_test::run_folder
} else {
    puts "ctrl.test: run files kept in $ctrl_test::run_folder"
}
cleanupTests
