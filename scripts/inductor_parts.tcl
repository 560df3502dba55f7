#!/usr/bin/env tclsh
# The RF benches and the macro's on the drawn inductors' own loss, judged by signoff

package require Tcl 8.6

namespace eval parts {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    lappend ::auto_path [file join $root lib]
    package require bitra::whatif 1.0
    package require bitra::inductor 1.0

    variable config benches/parts.toml
    variable main_config signoff/bitra.toml
    variable macro_config signoff/bitra_macro.toml
    variable netlist circuits/bitra.spice
    variable bench_models inductor_parts.spice
    variable models circuits/inductor_parts_own.spice
    variable solves circuits/inductor_solves
    variable benches {search sparam tester model}
    variable macro_bench macro

    # Built folders that a bench reads besides the core's and the bias's
    # layouts, each made by the make target of its name (osdi by make macro,
    # for the macro bench's start element)
    variable builds {tester rtl model model macro macro macro osdi}

    # Figures of each corner's run, for the tables
    variable figures {
        search {s21_centre_db centre_error_ghz s11_max_db nf_db mid_centre_ghz code}
        tester {gain_db confirmed margin_mv ties response_mv}
        macro {s21_centre_db}
    }

    bitra::whatif::adopt [namespace current] inductor_parts {BITRA PARTS} {
        Read Write toml rows Entries corners read_report stretch_notes printed row_lines own_loss instances
    }
}

proc parts::Fail {message} {
    return -code error -errorcode {BITRA PARTS} "inductor_parts: $message"
}

# Solved parts, with their figures and both models. The copy's own-loss
# file must hold exactly the elements that the copy's solves give, because
# the record states the solves' figures beside the rows.
proc parts::Models {tree folder} {
    variable root
    variable models
    variable solves
    if {![llength [info commands ::models::parts]]} {
        uplevel #0 [list source [file join $root scripts inductor_models.tcl]]
    }
    if {[catch {::models::parts $folder} found]} {
        Fail $found
    }
    if {[Elements [Read [file join $tree $models]]] ne [Elements [::models::text $folder $found own]]} {
        Fail "$models is not what $solves give: run make inductor-models"
    }
    return $found
}

proc parts::Elements {text} {
    lmap line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set line
    }
}

# The project's own rows of the benches, by name
proc parts::Own {table benches} {
    set found [dict create]
    foreach entry [Entries $table spec] {
        if {[dict exists $entry name] && [dict exists $entry figure]
                && [lindex [split [dict get $entry figure] .] 0] in $benches} {
            dict set found [dict get $entry name] [lsort -stride 2 -index 0 $entry]
        }
    }
    return $found
}

# Where the configuration's own rows differ from the sign-off ones
proc parts::own_drift {sweep main benches} {
    set ours [Own $sweep $benches]
    set theirs [Own $main $benches]
    set differences {}
    dict for {name entry} $theirs {
        if {![dict exists $ours $name]} {
            lappend differences "the row $name, which it lacks"
        } elseif {[dict get $ours $name] ne $entry} {
            lappend differences "the row $name"
        }
    }
    foreach name [dict keys $ours] {
        if {![dict exists $theirs $name]} {
            lappend differences "the row $name, which the sign-off configuration lacks"
        }
    }
    return $differences
}

proc parts::Builds {root tree benches} {
    variable builds
    foreach {bench folder} $builds {
        if {$bench ni $benches} {
            continue
        }
        if {![file isdirectory [file join $root build $folder]]} {
            Fail "build/$folder is missing: run make $folder"
        }
        if {![file exists [file join $tree build $folder]]} {
            file copy [file join $root build $folder] [file join $tree build $folder]
        }
    }
}

proc parts::Files {folder} {
    set found [glob -nocomplain -type f -directory $folder *]
    foreach inner [glob -nocomplain -type d -directory $folder *] {
        lappend found {*}[Files $inner]
    }
    return $found
}

# Files of the copy's circuits, benches and libraries that still include the
# bench models
proc parts::Leftovers {tree} {
    variable bench_models
    set pattern "(?i)\\.inc(?:lude)?\\s\[^\\n\]*\\m[string map {. \\.} $bench_models]\\M"
    set found {}
    foreach folder {circuits benches lib} {
        foreach path [Files [file join $tree $folder]] {
            if {[regexp $pattern [Read $path]]} {
                lappend found [string range $path [string length $tree/] end]
            }
        }
    }
    return [lsort $found]
}

# Every run of a bench must have simulated the copy's netlist, with the
# routes inserted into signoff's extraction of the cell. A deck that reached
# the bench models or another project's netlist would run nothing of the copy.
proc parts::Simulated {report_folder tree benches corners cell} {
    variable netlist
    variable bench_models
    set copy [file join $tree $netlist]
    foreach bench $benches {
        set runs [glob -nocomplain -type d [file join $report_folder spec $bench *]]
        foreach corner $corners {
            if {[file join $report_folder spec $bench $corner] ni $runs} {
                Fail "signoff ran no $bench bench at $corner (see [file join $report_folder spec $bench])"
            }
        }
        foreach run $runs {
            set routed [file join $run routed.spice]
            set whole 0
            foreach deck [glob -nocomplain -type f [file join $run *.sp]] {
                set included [lmap {line path} [regexp -all -inline -line {^\s*\.inc(?:lude)?\s+"?([^"\s]+)} [Read $deck]] {set path}]
                foreach path $included {
                    if {[file tail $path] eq $bench_models} {
                        Fail "$deck includes the bench models $path"
                    }
                    if {[file tail $path] eq [file tail $netlist] && $path ne $copy} {
                        Fail "$deck includes $path, not $copy"
                    }
                }
                if {$copy in $included && $routed in $included} {
                    set whole 1
                }
            }
            if {!$whole} {
                Fail "no deck in $run includes both $copy and $routed"
            }
            set text [Read $routed]
            foreach {pattern what} [list "^\\* $cell, extracted\\M" "signoff's extracted $cell" {^Lroute_\d+ } "the routes' inductors"] {
                if {![regexp -line $pattern $text]} {
                    Fail "$routed holds no $what"
                }
            }
        }
    }
}

# Code that the macro bench picked, from its log
proc parts::Picked {path} {
    if {![regexp -line {^# picked code (\d+),} [Read $path] -> code]} {
        Fail "$path names no picked code"
    }
    return $code
}

# One signoff command in the copy; returns its exit status, wall and CPU seconds
proc parts::Signoff {tree arguments log timing} {
    set signoff [auto_execok signoff]
    if {$signoff eq ""} {
        Fail "signoff is not on PATH"
    }
    file delete $timing
    set script {cd "$1" && timing=$2 && log=$3 && shift 3 && /usr/bin/time -f "%e %U %S" -o "$timing" "$@" > "$log" 2>&1; echo $?}
    set status [exec -ignorestderr sh -c $script sh $tree $timing $log [lindex $signoff 0] {*}$arguments]
    if {$status ni {0 1}} {
        Fail "signoff [join $arguments] stopped with exit status $status; see $log"
    }
    set times [lindex [split [string trim [Read $timing]] \n] end]
    if {[llength $times] != 3 || ![string is double -strict [lindex $times 0]]} {
        Fail "$timing holds no times"
    }
    lassign $times wall user system
    list $status $wall [expr {$user + $system}]
}

# Rows that a trial at one corner with no samples must print: those with no
# samples whose corners hold it
proc parts::Expected {entries benches corner} {
    set names {}
    foreach entry $entries {
        if {![dict exists $entry figure] || [lindex [split [dict get $entry figure] .] 0] ni $benches} {
            continue
        }
        if {[dict exists $entry samples] || ([dict exists $entry corners] && $corner ni [dict get $entry corners])} {
            continue
        }
        lappend names [dict get $entry name]
    }
    return $names
}

# signoff sim's own verdict lines, one for each row that it judged
proc parts::sim_rows {path expected} {
    set found [dict create]
    foreach {line name} [regexp -all -inline -line {^row (\S+), .*$} [Read $path]] {
        dict set found $name $line
    }
    set missing [lmap name $expected {if {[dict exists $found $name]} continue; set name}]
    if {[llength $missing]} {
        Fail "$path judges no row [join $missing {, }]"
    }
    dict values $found
}

proc parts::Table {report_folder bench names corners} {
    set lines [list [format "    %-10s %s" corner [join [lmap name $names {format %18s $name}] ""]]]
    foreach corner $corners {
        set log [file join $report_folder spec $bench $corner command.log]
        set values [lmap name $names {
            if {$name eq "picked code"} {
                expr {[catch {Picked $log} value] ? "no figure" : $value}
            } else {
                expr {[catch {printed $log $name} value] ? "no figure" : $value}
            }
        }]
        lappend lines [format "    %-10s %s" $corner [join [lmap value $values {format %18s $value}] ""]]
    }
    return $lines
}

proc parts::main {arguments} {
    variable root
    variable config
    variable main_config
    variable macro_config
    variable netlist
    variable bench_models
    variable models
    variable solves
    variable benches
    variable macro_bench
    variable figures
    set out [file join $root build inductor_parts]
    set summary ""
    set cores 3
    set corner ""
    set chosen ""
    set usage "usage: inductor_parts.tcl ?--out DIR? ?--summary FILE? ?-j CORES? ?--corner NAME? ?--benches LIST?"
    if {[llength $arguments] % 2} {
        Fail $usage
    }
    foreach {option value} $arguments {
        switch -- $option {
            --out {set out [file normalize $value]}
            --summary {set summary [file normalize $value]}
            -j {set cores $value}
            --corner {set corner $value}
            --benches {set chosen [split [string map {, " "} $value]]}
            default {Fail "unknown option $option ($usage)"}
        }
    }
    if {![string is integer -strict $cores] || $cores < 1} {
        Fail $usage
    }
    set all [list {*}$benches $macro_bench]
    if {$chosen eq ""} {
        set chosen $all
    }
    foreach bench $chosen {
        if {$bench ni $all} {
            Fail "no bench $bench (the benches are [join $all {, }])"
        }
    }
    set trial [expr {$corner ne ""}]
    set whole [expr {[llength [lsort -unique $chosen]] == [llength $all]}]

    # signoff run takes a configuration's benches whole
    set some [lmap bench $benches {if {$bench ni $chosen} continue; set bench}]
    if {!$trial && [llength $some] && [llength $some] < [llength $benches]} {
        Fail "--benches without --corner names every bench of $config ([join $benches {, }]) or none"
    }
    if {$summary eq ""} {
        set summary [expr {$whole && !$trial ? [file join $root doc inductor_parts.txt] : [file join $out inductor_parts.txt]}]
    }

    # Snapshot and its inputs
    file delete -force $out
    file mkdir $out
    set tree [file join $out tree]
    set inputs [Whatif prepare $root $tree $config $benches]
    set main_table [toml [file join $tree $main_config]]
    set config_table [toml [file join $tree $config]]
    set differences [own_drift $config_table $main_table $benches]
    if {[llength $differences]} {
        Fail "$config differs from $main_config in [join $differences {, }]"
    }
    set macro_table [toml [file join $tree $macro_config]]
    set macro_limits [toml [file join $tree [dict get $macro_table include]]]
    set corners [dict get $inputs corners]
    if {$trial && $corner ni $corners} {
        Fail "no corner $corner (the corners are [join $corners {, }])"
    }

    # The macro's run is the shorter, so it goes first and a fault shows early
    set runs [list $macro_config [list [list $macro_bench] [rows $macro_limits [list $macro_bench]] \
        [Entries $macro_limits spec] bitra_macro]]
    lappend runs $config [list $benches [list {*}[dict get $inputs rows] {*}[rows $config_table $benches]] \
        [list {*}[Entries [dict get $inputs limits] spec] {*}[Entries $config_table spec]] bitra_core]
    Builds $root $tree $chosen
    set revision [Whatif revision $root]

    # Own-loss models in place of the bench models
    set found [Models $tree [file join $tree $solves]]
    set path [file join $tree $netlist]
    Write $path [own_loss $path $bench_models [file tail $models]]
    set lumped [lmap instance [instances $path] {dict get $instance name}]
    if {[llength $lumped]} {
        Fail "[join $lumped {, }] still lumped in the copy"
    }
    set left [Leftovers $tree]
    if {[llength $left]} {
        Fail "[join $left {, }] still include the bench models in the copy"
    }

    # signoff
    set sections [dict create $config {} $macro_config {}]
    set failing [dict create $config {} $macro_config {}]
    set times {}
    set tables [dict create $config {} $macro_config {}]
    set run_corners [expr {$trial ? [list $corner] : $corners}]
    foreach {run_config run} $runs {
        lassign $run run_benches rows entries cell
        set run_benches [lmap bench $run_benches {if {$bench ni $chosen} continue; set bench}]
        if {![llength $run_benches]} {
            continue
        }
        set table [toml [file join $tree $run_config]]
        set name [expr {[dict exists $table name] ? [dict get $table name] : [file rootname [file tail $run_config]]}]
        set report_folder [file join $tree build signoff $name]
        set log [file join $out $name.log]
        if {$trial} {
            set arguments [list sim $run_config {*}$run_benches --corner $corner --samples 0]
        } else {
            set arguments [list run $run_config --only spec]
        }
        lappend arguments -j $cores --out $report_folder
        lassign [Signoff $tree $arguments $log [file join $out $name.time]] status wall cpu
        lappend times [format "%s %.0f s wall, %.0f s CPU" $run_config $wall $cpu]
        Simulated $report_folder $tree $run_benches $run_corners $cell
        set lines [list "" "Rows of $run_config"]
        if {$trial} {
            foreach line [sim_rows $log [Expected $entries $run_benches $corner]] {
                lappend lines "    $line"
            }
        } else {
            set binding [lmap row $rows {if {[dict get $row stretch]} continue; dict get $row name}]
            set stretch [lmap row $rows {if {![dict get $row stretch]} continue; dict get $row name}]
            set report [file join $report_folder report.json]
            set verdicts [read_report $report $binding]
            lappend lines {*}[row_lines $verdicts $rows]
            foreach note [stretch_notes $report $stretch] {
                lappend lines "    $note"
            }
            dict set failing $run_config [dict keys [dict filter $verdicts script {row verdict} {expr {[dict get $verdict status] ne "pass"}}]]
        }
        dict set sections $run_config $lines
        foreach bench $run_benches {
            if {![dict exists $figures $bench]} {
                continue
            }
            set names [dict get $figures $bench]
            if {$bench eq $macro_bench} {
                lappend names "picked code"
            }
            dict lappend tables $run_config "" "[string totitle $bench] figures at each corner" {*}[Table $report_folder $bench $names $run_corners]
        }
    }

    # Summary
    if {$trial} {
        set scope [list "A trial run at $corner alone, without mismatch samples, of the benches [join $chosen {, }]," \
            "with the rows as signoff sim printed them. It is not the record, which make inductor-parts writes."]
    } elseif {!$whole} {
        set scope [list "A run of the benches [join $chosen {, }] alone, at every corner and mismatch sample of their rows." \
            "It is not the record, which make inductor-parts writes."]
    } else {
        set scope [list "Every figure is signoff's, from $config (the rows of signoff/bitra.limits.toml and the" \
            "project's own rows of $main_config that the search, sparam, tester and model benches judge)" \
            "and from $macro_config (macro_s21_centre), at every corner and mismatch sample of the rows."]
    }
    set lines [list "Generated by scripts/inductor_parts.tcl (make inductor-parts); do not edit" \
        "BITRA on the drawn inductors' own loss" "" {*}$scope \
        "The benches run on revision $revision, on the extracted core and bias (the macro bench on the" \
        "extracted macro) with the drawn routes inserted. Every part is its model with its own solved loss" \
        "($models: the solve's series resistance and the substrate's loss under each pin at 40 GHz)," \
        "which circuits/bitra.spice includes in place of circuits/$bench_models in the run's copy." \
        "The same rows on the bench models, with the specification's Q of 15, are those of the CI run's" \
        "signoff reports of $main_config and $macro_config on the same revision." "" "Parts" {*}[Parts $found]]
    foreach run_config [list $config $macro_config] {
        lappend lines {*}[dict get $sections $run_config]
    }
    foreach run_config [list $config $macro_config] {
        lappend lines {*}[dict get $tables $run_config]
    }
    lappend lines "" "Time: [join $times {; }], each with -j $cores"
    set failing [concat {*}[dict values $failing]]
    if {!$trial} {
        lappend lines [expr {[llength $failing] ? "Failing rows: [join $failing {, }]." : "Every row passes."}]
    }
    file mkdir [file dirname $summary]
    Write $summary [join $lines \n]\n
    puts [Read $summary]
    expr {[llength $failing] ? 1 : 0}
}

proc parts::Parts {found} {
    variable solves
    set lines {}
    foreach {name instance} $bitra::inductor::parts {
        if {![dict exists $found $name]} {
            lappend lines [format "  %-4s no solve" $name]
            continue
        }
        set part [dict get $found $name]
        if {![dict exists $part own model]} {
            lappend lines [format "  %-4s no own-loss model: %s" $name [dict get $part own reason]]
            continue
        }
        set figures [dict get $part figures]
        lappend lines [format "  %-4s %s: %s" $name [file join $solves [file tail [dict get $part path]]] [Origin [dict get $part path]]] \
            [format "       L_eff %.2f pH, Q %.1f (its model's %.1f), Cp %.2f fF, Cn %.2f fF, Cx %.2f fF at 40 GHz, self-resonance %s" \
                [expr {[dict get $figures l_eff] * 1e12}] [dict get $figures q] [dict get $part own q] [expr {[dict get $figures cp] * 1e15}] \
                [expr {[dict get $figures cn] * 1e15}] [expr {[dict get $figures cx] * 1e15}] [bitra::inductor::srf_text $figures]]
    }
    return $lines
}

# What a solve says of itself in its first two comment lines
proc parts::Origin {path} {
    set comments [regexp -all -inline -line {^!.*$} [Read $path]]
    join [lmap comment [lrange $comments 0 1] {string trim [string range $comment 1 end]}] "; "
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {parts::main $::argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
