# What-if runs of signoff on a patched copy of the project

package require Tcl 8.6
package require json
package provide bitra::whatif 1.0

namespace eval bitra::whatif {
    variable main_config signoff/bitra.toml
    variable limits signoff/bitra.limits.toml
}

# Errors carry no script's name. Each script's own procedures add it.
proc bitra::whatif::Fail {message} {
    return -code error -errorcode {BITRA WHATIF} $message
}

proc bitra::whatif::Read {path} {
    if {![file readable $path]} {
        Fail "$path is not readable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc bitra::whatif::Write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# SPICE numbers
# Letters after the scale factor are ignored, as ngspice does (300pH).

proc bitra::whatif::spice_number {text} {
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[tgkmunpf]?)[a-z]*$} $text -> mantissa suffix]} {
        Fail "\"$text\" is not a number"
    }
    set scale [dict get {"" 1.0 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} [string tolower $suffix]]
    expr {$mantissa * $scale}
}

# Lines of a SPICE file with continuations joined: {first text last}, where
# first and last are the physical line numbers
proc bitra::whatif::logical_lines {path} {
    set lines {}
    set number 0
    foreach line [split [Read $path] \n] {
        incr number
        set text [string trim $line]
        if {[string index $text 0] eq "+"} {
            if {![llength $lines]} {
                Fail "$path line $number continues no line"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $text 1 end]"
            lset lines end 2 $number
            continue
        }
        lappend lines [list $number $text $number]
    }
    return $lines
}

# Words of a line, with name=value kept as one word and braces kept whole
proc bitra::whatif::words {text} {
    regexp -all -inline {[^\s=]+=\{[^\}]*\}|[^\s=]+=\S*|\S+} [regsub -all {\s*=\s*} $text =]
}

# Positional words and name=value words of an instance, apart
proc bitra::whatif::Split {words} {
    set positional {}
    set named {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            lappend named $word
        } elseif {[string tolower $word] ne "params:"} {
            lappend positional $word
        }
    }
    list $positional $named
}

# Numeric .param values of a file and of the files it includes
proc bitra::whatif::params {path {seen {}}} {
    lappend seen [file normalize $path]
    set values [dict create]
    foreach entry [logical_lines $path] {
        set words [words [lindex $entry 1]]
        switch -nocase -- [lindex $words 0] {
            .include - .inc {
                set included [file join [file dirname $path] [string trim [lindex $words 1] {"'}]]
                if {[file normalize $included] ni $seen} {
                    set values [dict merge $values [params $included $seen]]
                    lappend seen [file normalize $included]
                }
            }
            .param {
                foreach word [lrange $words 1 end] {
                    if {[regexp {^([^=]+)=(.+)$} $word -> name value] && ![catch {spice_number $value} number]} {
                        dict set values [string tolower $name] $number
                    }
                }
            }
        }
    }
    return $values
}

# bitra_ind instances
# A list of dicts in file order: name, subckt, value (l as written), l (H),
# nodes, named (the other name=value words), first and line (the first and
# last physical lines of the instance).

proc bitra::whatif::instances {path} {
    set params [params $path]
    set found {}
    set subckt ""
    foreach entry [logical_lines $path] {
        lassign $entry first text last
        set words [words $text]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set subckt [lindex $words 1]
            continue
        }
        if {$head eq ".ends"} {
            set subckt ""
            continue
        }
        if {[string index $head 0] ne "x"} {
            continue
        }
        lassign [Split $words] positional named
        if {[string tolower [lindex $positional end]] ne "bitra_ind"} {
            continue
        }
        set name [lindex $words 0]
        set where "$path line $first"
        if {[llength $positional] != 3} {
            Fail "$where: $name needs two nodes before bitra_ind"
        }
        set value ""
        set others {}
        foreach word $named {
            regexp {^([^=]*)=(.*)$} $word -> key given
            if {[string tolower $key] ne "l"} {
                lappend others [string tolower $key] $given
                continue
            }
            if {$value ne ""} {
                Fail "$where: $name gives l twice"
            }
            set value $given
        }
        if {$value eq ""} {
            Fail "$where: $name gives no l"
        }
        if {[regexp {^\{\s*(\w+)\s*\}$} $value -> parameter]} {
            if {![dict exists $params [string tolower $parameter]]} {
                Fail "$where: $parameter is set by no .param that $path reads"
            }
            set henry [dict get $params [string tolower $parameter]]
        } elseif {[catch {spice_number $value} henry]} {
            Fail "$where: l=$value of $name is neither a number nor one parameter"
        }
        if {$henry <= 0} {
            Fail "$where: l=$value of $name is not positive"
        }
        foreach other $found {
            if {[dict get $other name] eq $name && [dict get $other subckt] eq $subckt} {
                Fail "$where: $name appears twice in $subckt"
            }
        }
        lappend found [dict create name $name subckt $subckt value $value l $henry \
            nodes [lrange $positional 0 1] named $others first $first line $last]
    }
    return $found
}

# Limits and configurations
# The TOML files are read by Python's tomllib and handed over as JSON.

proc bitra::whatif::toml {path} {
    Read $path
    set reader {import json, sys, tomllib; print(json.dumps(tomllib.load(open(sys.argv[1], "rb"))))}
    if {[catch {exec python3 -c $reader $path 2>@1} text]} {
        Fail "$path is no readable TOML: $text"
    }
    json::json2dict $text
}

# Rows of the named benches: a list of dicts with name, figure, unit and stretch
proc bitra::whatif::rows {limits benches} {
    set rows {}
    foreach entry [Entries $limits spec] {
        if {![dict exists $entry name] || ![dict exists $entry figure]} {
            continue
        }
        set bench [lindex [split [dict get $entry figure] .] 0]
        if {$bench ni $benches} {
            continue
        }
        set stretch [expr {[dict exists $entry stretch] && [dict get $entry stretch] eq "true"}]
        set unit [expr {[dict exists $entry unit] ? [dict get $entry unit] : ""}]
        lappend rows [dict create name [dict get $entry name] figure [dict get $entry figure] unit $unit stretch $stretch]
    }
    if {![llength [lmap row $rows {if {[dict get $row stretch]} continue; set row}]]} {
        Fail "no binding row takes its figure from [join $benches { or }]"
    }
    return $rows
}

proc bitra::whatif::Entries {table key} {
    expr {[dict exists $table $key] ? [dict get $table $key] : {}}
}

proc bitra::whatif::corners {limits} {
    set names [lmap corner [Entries $limits corner] {dict get $corner name}]
    if {![llength $names]} {
        Fail "the limits name no corner"
    }
    return $names
}

# Where a what-if configuration differs from the sign-off one in its cells,
# [spice] and the benches it runs

proc bitra::whatif::Canonical {entries} {
    lmap entry $entries {lsort -stride 2 -index 0 $entry}
}

proc bitra::whatif::Named {entries name} {
    foreach entry $entries {
        if {[dict exists $entry name] && [dict get $entry name] eq $name} {
            return $entry
        }
    }
    return ""
}

proc bitra::whatif::drift {sweep main benches} {
    set differences {}
    if {[Canonical [Entries $sweep cell]] ne [Canonical [Entries $main cell]]} {
        lappend differences "its cells"
    }
    if {[Canonical [list [Entries $sweep spice]]] ne [Canonical [list [Entries $main spice]]]} {
        lappend differences "its spice settings"
    }
    foreach name $benches {
        set own [Named [Entries $sweep bench] $name]
        set theirs [Named [Entries $main bench] $name]
        if {$theirs eq ""} {
            lappend differences "bench $name, which the sign-off configuration lacks"
        } elseif {[Canonical [list $own]] ne [Canonical [list $theirs]]} {
            lappend differences "bench $name"
        }
    }
    foreach entry [Entries $sweep bench] {
        if {[dict get $entry name] ni $benches} {
            lappend differences "bench [dict get $entry name], which the sweep does not run"
        }
    }
    return $differences
}

# signoff's report
# Each row's status (pass, fail, error or open), its worst figure and where it
# lies, and the text of its item. A row that passes without a figure, or one
# the report does not judge, is a misread report.

proc bitra::whatif::read_report {path rows} {
    set text [Read $path]
    if {[catch {json::json2dict $text} report] || [catch {dict size $report}]} {
        Fail "$path is not a JSON object"
    }
    if {[catch {dict get $report checks spec items} items]} {
        Fail "$path holds no items of the spec check"
    }
    set figures [expr {[dict exists $report figures] ? [dict get $report figures] : {}}]
    set result [dict create]
    foreach row $rows {
        set item ""
        foreach candidate $items {
            if {[catch {dict get $candidate name} name]} {
                Fail "$path holds a spec item with no name"
            }
            if {$name eq $row} {
                set item $candidate
                break
            }
        }
        if {$item eq ""} {
            Fail "$path does not judge the row $row"
        }
        if {[catch {dict get $item status} status] || $status ni {pass fail error open} || ![dict exists $item text]} {
            Fail "$path gives the row $row no status of pass, fail, error or open"
        }
        set worst ""
        if {[dict exists $figures spec.$row]} {
            set worst [dict get $figures spec.$row]
            if {![string is double -strict $worst]} {
                Fail "$path gives the row $row the figure \"$worst\""
            }
        }
        if {$status eq "pass" && $worst eq ""} {
            Fail "$path passes the row $row with no figure"
        }
        set where ""
        regexp {\) at (.+?)(?:; \d+ values from .*)?$} [dict get $item text] -> where
        dict set result $row [dict create status $status worst $worst where $where text [dict get $item text]]
    }
    return $result
}

# signoff's notes on stretch rows, which gate nothing
proc bitra::whatif::stretch_notes {path rows} {
    set report [json::json2dict [Read $path]]
    set notes {}
    foreach note [expr {[dict exists $report checks spec notes] ? [dict get $report checks spec notes] : {}}] {
        if {[regexp {^stretch row (\S+),} $note -> name] && $name in $rows} {
            lappend notes $note
        }
    }
    return $notes
}

# Figures a bench printed as "name = number"
proc bitra::whatif::printed {path name} {
    if {![regexp -line "^$name = (\\S+)\\s*\$" [Read $path] -> value] || ![string is double -strict $value]} {
        Fail "$path prints no $name"
    }
    return $value
}

# Snapshot of the project
# Every run works in its own copy of one snapshot, taken when the run
# starts, so that work on the real tree meanwhile cannot reach it. The
# snapshot holds every file git would commit from the working tree (so that
# changes not yet committed are run too), build/layout and build/bias, whose
# drawn core and bias the configurations simulate. lib/ and benches/
# are real copies, because the benches find the project's root from their
# own path and a link would lead them back to the real circuits.

proc bitra::whatif::snapshot {root target} {
    foreach {path target_name} {build/layout/bitra_core.gds layout build/layout/routes.txt layout build/bias/bitra_bias.gds bias-layout} {
        if {![file exists [file join $root $path]]} {
            Fail "$path is missing: run make $target_name"
        }
    }
    set listing [exec git -C $root ls-files -z --cached --others --exclude-standard]
    foreach path [lsort -unique [split [string trimright $listing \0] \0]] {
        set source [file join $root $path]
        if {[string match build/* $path] || ![file exists $source]} {
            continue
        }
        file mkdir [file dirname [file join $target $path]]
        file copy $source [file join $target $path]
    }
    file mkdir [file join $target build]
    foreach folder {layout bias} {
        file copy [file join $root build $folder] [file join $target build $folder]
    }
}

# Snapshot for a what-if configuration that runs the named benches, checked
# against signoff/bitra.toml. Returns the limits, their rows of the
# benches and their corners.
proc bitra::whatif::prepare {root target config benches} {
    variable main_config
    variable limits
    snapshot $root $target
    set differences [drift [toml [file join $target $config]] [toml [file join $target $main_config]] $benches]
    if {[llength $differences]} {
        Fail "$config differs from $main_config in [join $differences {, }]"
    }
    set table [toml [file join $target $limits]]
    dict create limits $table rows [rows $table $benches] corners [corners $table]
}

# Revision of the snapshot, and whether the working tree differed from it
proc bitra::whatif::revision {root} {
    set revision [exec git -C $root rev-parse --short HEAD]
    if {[string trim [exec git -C $root status --porcelain --untracked-files=no]] ne ""} {
        append revision " with changes not yet committed"
    }
    return $revision
}

# signoff run of a configuration in a copy, spec check only. signoff_start
# returns a job at once, and signoff_finish gives its {wall cpu} in seconds
# once signoff_done says it has ended. SIGNOFF FAIL is expected, since the
# rows of the benches left out are unmeasured, and any other failure is an
# error.

proc bitra::whatif::signoff_start {tree config cores log timing} {
    set signoff [auto_execok signoff]
    if {$signoff eq ""} {
        Fail "signoff is not on PATH"
    }
    set status [file join [file dirname $log] [file rootname [file tail $log]].status]
    file delete $status $timing
    set script {cd "$1" && /usr/bin/time -f "%e %U %S" -o "$2" "$3" run "$4" --only spec -j "$5" > "$6" 2>&1; echo $? > "$7.new" && mv "$7.new" "$7"}
    exec sh -c $script sh $tree $timing [lindex $signoff 0] $config $cores $log $status &
    dict create tree $tree log $log timing $timing status $status
}

# signoff sim of one bench at the given corners, in the same way. Its
# folders go to out, and the log holds the rows' verdicts.
proc bitra::whatif::sim_start {tree config bench corners cores out log timing} {
    set signoff [auto_execok signoff]
    if {$signoff eq ""} {
        Fail "signoff is not on PATH"
    }
    set status [file join [file dirname $log] [file rootname [file tail $log]].status]
    file delete $status $timing
    set script {cd "$1" && /usr/bin/time -f "%e %U %S" -o "$2" "$3" sim "$4" "$5" --corner "$6" --samples 0 -j "$7" --out "$8" > "$9" 2>&1; echo $? > "${10}.new" && mv "${10}.new" "${10}"}
    exec sh -c $script sh $tree $timing [lindex $signoff 0] $config $bench [join $corners ,] $cores $out $log $status &
    dict create tree $tree log $log timing $timing status $status
}

proc bitra::whatif::signoff_done {job} {
    file exists [dict get $job status]
}

proc bitra::whatif::signoff_finish {job} {
    dict with job {}
    set exit [string trim [Read $status]]
    if {$exit ni {0 1}} {
        Fail "signoff did not run in $tree (exit $exit); see $log"
    }
    set times [lindex [split [string trim [Read $timing]] \n] end]
    if {[llength $times] != 3 || ![string is double -strict [lindex $times 0]]} {
        Fail "$timing holds no times"
    }
    lassign $times wall user system
    list $wall [expr {$user + $system}]
}

proc bitra::whatif::signoff_run {tree config cores log timing} {
    set job [signoff_start $tree $config $cores $log $timing]
    while {![signoff_done $job]} {
        after 2000
    }
    signoff_finish $job
}

# Every run of the benches must have simulated the copy's netlist, with the
# routes inserted into signoff's extracted bitra_core. A bench that found
# the real project's root would run nothing of the copy.
proc bitra::whatif::simulated {report_folder tree netlist benches corners} {
    foreach bench $benches {
        set runs [glob -nocomplain -type d [file join $report_folder spec $bench *]]
        foreach corner $corners {
            if {[file join $report_folder spec $bench $corner] ni $runs} {
                Fail "signoff ran no $bench bench at $corner (see [file join $report_folder spec $bench])"
            }
        }
        foreach run $runs {
            set deck [file join $run $bench.sp]
            set text [Read $deck]
            foreach include [list [file join $tree $netlist] [file join $run routed.spice]] {
                if {[string first ".include \"$include\"" $text] < 0} {
                    Fail "$deck does not include $include"
                }
            }
            set routed [Read [file join $run routed.spice]]
            foreach {pattern what} {
                {^\* bitra_core, extracted\M} "signoff's extracted bitra_core"
                {^Lroute_\d+ } "the routes' inductors"
            } {
                if {![regexp -line $pattern $routed]} {
                    Fail "[file join $run routed.spice] holds no $what"
                }
            }
        }
    }
}

# Procedures of this package in a script's namespace, with the script's
# name added to their errors. The script also gets Whatif NAME ARGS for
# the procedures it wraps itself.

proc bitra::whatif::call {prefix errorcode name args} {
    if {[catch {bitra::whatif::$name {*}$args} result options]} {
        if {[dict get $options -errorcode] eq {BITRA WHATIF}} {
            return -code error -errorcode $errorcode "$prefix: $result"
        }
        return -options $options $result
    }
    return $result
}

proc bitra::whatif::adopt {target prefix errorcode names} {
    interp alias {} ${target}::Whatif {} bitra::whatif::call $prefix $errorcode
    foreach name $names {
        interp alias {} ${target}::$name {} bitra::whatif::call $prefix $errorcode $name
    }
}

# Rows of a run in the summaries' layout
proc bitra::whatif::row_lines {verdicts rows} {
    set lines {}
    dict for {name verdict} $verdicts {
        set unit [dict get [Named $rows $name] unit]
        if {[dict get $verdict worst] eq ""} {
            lappend lines [format "    %-22s %-5s %s" $name [dict get $verdict status] [dict get $verdict text]]
        } else {
            lappend lines [format "    %-22s %-5s %10.4g %-4s at %s" $name [dict get $verdict status] \
                [dict get $verdict worst] $unit [dict get $verdict where]]
        }
    }
    return $lines
}

# Netlist patches
# A patch works on the logical lines of one file and needs each line that
# it edits to be a single physical line.

proc bitra::whatif::Single {path entry what} {
    lassign $entry first text last
    if {$first != $last} {
        Fail "$path line $first: $what runs over [expr {$last - $first + 1}] lines"
    }
    return [expr {$first - 1}]
}

# Definitions of a file's subcircuits: name to {pins line}, line a list index
proc bitra::whatif::subckts {path} {
    set found [dict create]
    foreach entry [logical_lines $path] {
        set words [words [lindex $entry 1]]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            lassign [Split [lrange $words 1 end]] pins
            dict set found [lindex $words 1] [dict create pins $pins entry $entry]
        }
    }
    return $found
}

# Instances of a subcircuit: a list of {entry parent nodes}
proc bitra::whatif::placements {path subckt} {
    set found {}
    set parent ""
    foreach entry [logical_lines $path] {
        set words [words [lindex $entry 1]]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set parent [lindex $words 1]
        } elseif {$head eq ".ends"} {
            set parent ""
        } elseif {[string index $head 0] eq "x"} {
            lassign [Split $words] positional
            if {[lindex $positional end] eq $subckt} {
                lappend found [dict create entry $entry parent $parent nodes [lrange $positional 0 end-1]]
            }
        }
    }
    return $found
}

# Own-loss models in place of the bench models
# The netlist's one include of the bench models is pointed at the own-loss
# file beside it. Every subcircuit of the bench file must be defined there
# with the same pins, or the copy would run some parts on the bench models
# without a word.

proc bitra::whatif::Included {path name} {
    set found {}
    foreach entry [logical_lines $path] {
        set words [words [lindex $entry 1]]
        if {[string tolower [lindex $words 0]] in {.include .inc}} {
            set written [string trim [lindex $words 1] {"'}]
            if {[file tail $written] eq $name} {
                lappend found [list $entry $written]
            }
        }
    }
    return $found
}

proc bitra::whatif::own_loss {path bench own} {
    set found [Included $path $bench]
    if {![llength $found]} {
        Fail "$path includes no $bench"
    }
    if {[llength $found] > 1} {
        Fail "$path includes $bench [llength $found] times"
    }
    if {[llength [Included $path $own]]} {
        Fail "$path includes $own already"
    }
    lassign [lindex $found 0] entry written
    set folder [file join [file dirname $path] [file dirname $written]]
    set bench_parts [subckts [file join $folder $bench]]
    set own_parts [subckts [file join $folder $own]]
    if {![dict size $bench_parts]} {
        Fail "[file join $folder $bench] defines no subcircuit"
    }
    dict for {name definition} $bench_parts {
        if {![dict exists $own_parts $name]} {
            Fail "$name of $bench has no own-loss model in $own"
        }
        set pins [dict get $definition pins]
        set own_pins [dict get [dict get $own_parts $name] pins]
        if {$pins ne $own_pins} {
            Fail "$name has the pins $pins in $bench but $own_pins in $own"
        }
    }
    set index [Single $path $entry "the include of $bench"]
    set lines [split [Read $path] \n]
    set target [expr {[file dirname $written] eq "." ? $own : "[file dirname $written]/$own"}]
    lset lines $index ".include $target"
    join $lines \n
}
