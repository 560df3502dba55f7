#!/usr/bin/env tclsh
# Coupling that each pair of external inductors tolerates, judged by signoff on the sparam bench

package require Tcl 8.6

namespace eval coupling {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    lappend ::auto_path [file join $root lib]
    package require bitra::whatif 1.0
    package require bitra::measure 1.0

    variable config benches/coupling.toml
    variable netlist circuits/bitra.spice
    variable inductor circuits/inductor.spice
    variable benches {sparam}
    variable report_name bitra-coupling

    # Ld2 at the output against the input parts closes a loop around both
    # stages, Ld1 couples into the input match, and L1 with L2 moves the zero.
    variable pairs {{xld2 xlb} {xld2 xlsh} {xld2 xle} {xld1 xlb} {xld1 xlsh} {xld1 xle} {xl1 xl2}}

    # One step of the four corners costs about 190 s of CPU, so seven pairs
    # with both signs can afford four rungs on three cores within the hour.
    variable ladder {0.003 0.01 0.03 0.1}
    variable signs {+ -}

    # A centre may move by one mean code step at most, which moves a pick
    # by about one code. The code map keeps the specification's largest step.
    variable largest_shift_ghz 0.3
    variable largest_step_ghz 0.5

    bitra::whatif::adopt [namespace current] inductor_coupling {BITRA COUPLING} {
        Read Write toml rows corners drift read_report row_lines flatten couple
    }
}

proc coupling::Fail {message} {
    return -code error -errorcode {BITRA COUPLING} "inductor_coupling: $message"
}

# Centres of every code in both detector states, as the sparam bench logs
# them: a dict of off and on to 16 centres
proc coupling::code_centres {path} {
    set centres [dict create off {} on {}]
    foreach {- code state centre} [regexp -all -inline -line {^# code\s+(\d+)\s+(off|on)\s+centre (\S+) GHz} [Read $path]] {
        if {$code != [llength [dict get $centres $state]] || ![string is double -strict $centre]} {
            Fail "$path logs code $code $state out of order or with the centre \"$centre\""
        }
        dict lappend centres $state $centre
    }
    dict for {state list} $centres {
        if {[llength $list] != 16} {
            Fail "$path logs [llength $list] code centres with the detector $state, not 16"
        }
    }
    return $centres
}

# Where the code map or a centre does not hold, as reasons: every code step
# must fall, by at most the trim's largest step, and no code's centre may
# move from the uncoupled baseline by more than one mean code step
proc coupling::centre_reasons {corner centres baseline} {
    variable largest_step_ghz
    variable largest_shift_ghz
    set reasons {}
    dict for {state list} $centres {
        set map [bitra::measure::code_map $list]
        if {[dict get $map min_step] <= 0} {
            set from [dict get $map min_from]
            lappend reasons [format "code %d to %d %s at %s: the centre falls by %.3f GHz, not more than zero" \
                $from [expr {$from + 1}] $state $corner [dict get $map min_step]]
        }
        if {[dict get $map max_step] > $largest_step_ghz} {
            set from [dict get $map max_from]
            lappend reasons [format "code %d to %d %s at %s: the centre falls by %.3f GHz, more than %g GHz" \
                $from [expr {$from + 1}] $state $corner [dict get $map max_step] $largest_step_ghz]
        }
        set worst ""
        foreach centre $list reference [dict get $baseline $state] code [lsearch -all $list *] {
            set shift [expr {$centre - $reference}]
            if {$worst eq "" || abs($shift) > abs([lindex $worst 0])} {
                set worst [list $shift $code]
            }
        }
        lassign $worst shift code
        if {abs($shift) > $largest_shift_ghz} {
            lappend reasons [format "code %d %s at %s moves by %+.3f GHz, more than %g GHz" $code $state $corner $shift $largest_shift_ghz]
        }
    }
    return $reasons
}

# A step passes where every row passes and every corner's centres hold
proc coupling::judge {verdicts centres baseline} {
    set reasons {}
    dict for {row verdict} $verdicts {
        if {[dict get $verdict status] ne "pass"} {
            lappend reasons "$row [dict get $verdict status]s"
        }
    }
    dict for {corner list} $centres {
        if {$list eq "" || ![dict exists $baseline $corner] || [dict get $baseline $corner] eq ""} {
            lappend reasons "no code centres at $corner"
        } else {
            lappend reasons {*}[centre_reasons $corner $list [dict get $baseline $corner]]
        }
    }
    return $reasons
}

# Ladders
# One ladder a pair and sign, climbed until its first failing rung. Each
# holds its rungs' results, and is done when a rung fails or none is left.

proc coupling::ladders {pairs signs} {
    set ladders {}
    foreach pair $pairs {
        foreach sign $signs {
            lappend ladders [dict create pair $pair sign $sign results {} done 0]
        }
    }
    return $ladders
}

proc coupling::next_rung {ladder rungs} {
    if {[dict get $ladder done]} {
        return ""
    }
    lindex $rungs [llength [dict get $ladder results]]
}

proc coupling::record {ladder rungs step} {
    dict lappend ladder results $step
    if {![dict get $step passes] || [llength [dict get $ladder results]] == [llength $rungs]} {
        dict set ladder done 1
    }
    return $ladder
}

# Largest passing rung and the step after it ("" where none)
proc coupling::outcome {ladder} {
    set tolerated ""
    set failed ""
    foreach step [dict get $ladder results] {
        if {[dict get $step passes]} {
            set tolerated [dict get $step k]
        } else {
            set failed $step
            break
        }
    }
    list $tolerated $failed
}

# Steps
# Each step runs in its own copy of the snapshot with every lumped part laid
# out flat in bitra, so that one K line can name two of them.

proc coupling::folder_name {pair sign k} {
    format "%s_%s_%s%s" {*}$pair [expr {$sign eq "+" ? "p" : "m"}] $k
}

proc coupling::start {out folder couplings cores} {
    variable config
    variable netlist
    variable inductor
    set base [file join $out $folder]
    set tree [file join $base tree]
    file delete -force $base
    file mkdir $base
    file copy [file join $out source] $tree
    set path [file join $tree $netlist]
    lassign [flatten $path [file join $tree $inductor]] text inductors
    set lines {}
    foreach coupling $couplings {
        lassign $coupling first second k
        foreach name [list $first $second] {
            if {![dict exists $inductors $name]} {
                Fail "$name is no lumped part of $netlist"
            }
        }
        lappend lines [list [dict get $inductors $first] [dict get $inductors $second] $k]
    }
    Write $path [couple $path $text bitra $lines]
    set job [Whatif signoff_start $tree $config $cores [file join $base signoff.log] [file join $base time.txt]]
    dict create folder $folder base $base tree $tree job $job couplings $couplings
}

proc coupling::finish {run rows corners {baseline ""}} {
    variable netlist
    variable benches
    variable report_name
    lassign [Whatif signoff_finish [dict get $run job]] wall cpu
    set tree [dict get $run tree]
    set report_folder [file join $tree build signoff $report_name]
    set binding [lmap row $rows {if {[dict get $row stretch]} continue; dict get $row name}]
    set verdicts [read_report [file join $report_folder report.json] $binding]
    Whatif simulated $report_folder $tree $netlist $benches $corners
    set centres [dict create]
    foreach corner $corners {
        if {[catch {code_centres [file join $report_folder spec sparam $corner command.log]} list]} {
            set list ""
        }
        dict set centres $corner $list
    }
    set reasons [judge $verdicts $centres [expr {$baseline eq "" ? $centres : [dict get $baseline centres]}]]
    dict create folder [dict get $run folder] couplings [dict get $run couplings] verdicts $verdicts \
        centres $centres reasons $reasons passes [expr {![llength $reasons]}] wall $wall cpu $cpu
}

# Runs the baseline, then every ladder, up to slots steps at once
proc coupling::sweep {out ladders rungs rows corners slots} {
    set baseline [start $out baseline {} $slots]
    while {![Whatif signoff_done [dict get $baseline job]]} {
        after 2000
    }
    set baseline [finish $baseline $rows $corners]
    if {![dict get $baseline passes]} {
        return [list $baseline $ladders]
    }
    set running [dict create]
    while 1 {
        # Fill the free slots with the next rung of idle ladders
        set index 0
        foreach ladder $ladders {
            if {[dict size $running] < $slots && ![dict exists $running $index]} {
                set k [next_rung $ladder $rungs]
                if {$k ne ""} {
                    set pair [dict get $ladder pair]
                    set signed [expr {[dict get $ladder sign] eq "+" ? $k : -$k}]
                    set run [start $out [folder_name $pair [dict get $ladder sign] $k] [list [list {*}$pair $signed]] 1]
                    dict set run k $k
                    dict set running $index $run
                }
            }
            incr index
        }
        if {![dict size $running]} {
            break
        }
        after 5000
        dict for {index run} $running {
            if {[Whatif signoff_done [dict get $run job]]} {
                set step [finish $run $rows $corners $baseline]
                dict set step k [dict get $run k]
                lset ladders $index [record [lindex $ladders $index] $rungs $step]
                dict unset running $index
                puts [format "%s: %s" [dict get $run folder] [expr {[dict get $step passes] ? "passes" : "fails: [join [dict get $step reasons] {; }]"}]]
            }
        }
    }
    list $baseline $ladders
}

# Summary

proc coupling::Short {name} {
    string range $name 1 end
}

proc coupling::step_lines {step rows} {
    set lines [row_lines [dict get $step verdicts] $rows]
    dict for {corner list} [dict get $step centres] {
        if {$list eq ""} {
            lappend lines [format "    %-10s no code centres" $corner]
            continue
        }
        lappend lines [format "    %-10s centre of code 2 %.3f / %.3f GHz, code 8 %.3f / %.3f GHz, code 13 %.3f / %.3f GHz (detector off / on)" $corner \
            [lindex [dict get $list off] 2] [lindex [dict get $list on] 2] [lindex [dict get $list off] 8] \
            [lindex [dict get $list on] 8] [lindex [dict get $list off] 13] [lindex [dict get $list on] 13]]
    }
    return $lines
}

proc coupling::summary {path context baseline ladders rows} {
    dict with context {}
    set lines [list "Generated by scripts/inductor_coupling.tcl (make inductor-coupling); do not edit" \
        "BITRA external inductors, coupling tolerance" "" \
        "Every figure is signoff's, from $config (the sparam bench and signoff/bitra.limits.toml's rows" \
        "rejection, stability_k and stability_delta) on the extracted core (capacitance only) with its" \
        "drawn routes inserted by the bench and the extracted bias, at every corner, on revision $revision." \
        "Every part is the lumped bitra_ind laid out flat in bitra (its L with the Q = 15 loss), so no field" \
        "solve of a drawn part enters these figures, and a step couples one pair" \
        "through an ngspice K element. A step passes where every row passes at every corner and, at every" \
        "corner and in both detector states, every code step lowers the centre by at most $largest_step_ghz GHz and no" \
        "code's centre moves by more than $largest_shift_ghz GHz from the baseline." \
        "Ladder of |k|: [join $ladder {, }], each pair and sign climbed to its first failing step." ""]
    lappend lines "Baseline, no coupling (folder baseline)" {*}[step_lines $baseline $rows] \
        [expr {[dict get $baseline passes] ? "  The baseline passes." : "  The baseline fails: [join [dict get $baseline reasons] {; }]."}] ""
    lappend lines "Tolerated coupling" [format "    %-10s %-4s %-10s %s" pair sign "|k|" "next step"]
    set cpu [dict get $baseline cpu]
    set steps 1
    foreach ladder $ladders {
        lassign [outcome $ladder] tolerated failed
        set pair [join [lmap name [dict get $ladder pair] {Short $name}] -]
        if {![llength [dict get $ladder results]]} {
            lappend lines [format "    %-10s %-4s %-10s %s" $pair [dict get $ladder sign] "not run" ""]
            continue
        }
        set next [expr {$failed eq "" ? "none, the ladder's top step passed" \
            : [format "%g fails: %s" [dict get $failed k] [join [dict get $failed reasons] {; }]]}]
        lappend lines [format "    %-10s %-4s %-10s %s" $pair [dict get $ladder sign] \
            [expr {$tolerated eq "" ? "below [lindex $ladder 0]" : $tolerated}] $next]
        foreach step [dict get $ladder results] {
            set cpu [expr {$cpu + [dict get $step cpu]}]
            incr steps
        }
    }
    lappend lines "" "Steps"
    foreach ladder $ladders {
        foreach step [dict get $ladder results] {
            lappend lines "  [dict get $step folder]: [expr {[dict get $step passes] ? {passes} : {fails}}]" {*}[step_lines $step $rows]
        }
    }
    lappend lines "" [format "Time: %d steps, %.0f s wall, %.0f s CPU" $steps [expr {[clock seconds] - $started}] $cpu]
    Write $path [join $lines \n]\n
}

proc coupling::main {arguments} {
    variable root
    variable config
    variable netlist
    variable benches
    variable pairs
    variable ladder
    variable signs
    set out [file join $root build coupling]
    set summary [file join $root doc inductor_coupling.txt]
    set slots 3
    set chosen $pairs
    foreach {option value} $arguments {
        switch -- $option {
            --out {set out [file normalize $value]}
            --summary {set summary [file normalize $value]}
            -j {set slots $value}
            --pairs {set chosen [lmap pair [split $value ,] {split $pair :}]}
            --ladder {set ladder [split $value ,]}
            --signs {set signs [split $value ,]}
            default {Fail "unknown option $option (--out DIR, --summary FILE, -j CORES, --pairs A:B,..., --ladder K,..., --signs +,-)"}
        }
    }
    if {[llength $arguments] % 2 || ![string is integer -strict $slots] || $slots < 1} {
        Fail "usage: inductor_coupling.tcl ?--out DIR? ?--summary FILE? ?-j CORES? ?--pairs A:B,...? ?--ladder K,...? ?--signs +,-?"
    }
    foreach sign $signs {
        if {$sign ni {+ -}} {
            Fail "a sign is + or -, not $sign"
        }
    }
    foreach low [lrange $ladder 0 end-1] high [lrange $ladder 1 end] {
        if {!([string is double -strict $low] && $low > 0 && [string is double -strict $high] && $high > $low && $high < 1)} {
            Fail "the ladder [join $ladder ,] does not rise from above 0 to below 1"
        }
    }

    # Snapshot, then the baseline and the ladders in copies of it
    file delete -force $out
    file mkdir $out
    set inputs [Whatif prepare $root [file join $out source] $config $benches]
    dict with inputs {}
    variable largest_step_ghz
    variable largest_shift_ghz
    set context [dict create config $config revision [Whatif revision $root] largest_step_ghz $largest_step_ghz \
        largest_shift_ghz $largest_shift_ghz \
        ladder $ladder started [clock seconds]]

    lassign [sweep $out [ladders $chosen $signs] $ladder $rows $corners $slots] baseline ladders
    file mkdir [file dirname $summary]
    summary $summary $context $baseline $ladders $rows
    puts [Read $summary]
    expr {[dict get $baseline passes] ? 0 : 1}
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {coupling::main $::argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
