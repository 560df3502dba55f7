#!/usr/bin/env tclsh
# Worse sign of each inductor pair's coupling, and the coupling that each pair tolerates, from the sparam bench

package require Tcl 8.6

namespace eval coupling {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    lappend ::auto_path [file join $root lib]
    package require bitra::whatif 1.0
    package require bitra::measure 1.0
    package require bitra::bench 1.0

    variable config benches/coupling.toml
    variable netlist circuits/bitra.spice
    variable table circuits/inductor_couplings.txt
    variable tolerance_table circuits/inductor_coupling_tolerance.txt
    variable sign_record circuits/inductor_coupling_signs.txt
    variable floorplan doc/floorplan.txt
    variable bench sparam
    variable report_name bitra-coupling

    # The signs are tried where the stability rows have least margin: the
    # uncoupled bench gives its lowest K (73) and highest |Delta| (0.9356)
    # at fast_cold.
    variable sign_corner fast_cold

    # Every pair must hold 0.01 of either sign. With every coupling in, the
    # bench takes 42 to 52 s of CPU a corner, so a step of the four corners
    # costs about 190 s, the 42 ladders of one rung about 2.2 hours of CPU
    # (45 minutes on three cores), and each further rung up to as much again.
    variable ladder {0.01}
    variable signs {+ -}

    # A pair that fails the first rung steps down through these at the
    # corners where it failed, and stops at the first that passes. The
    # other corners held the first rung, so they are not run again.
    variable lower {0.003 0.001 0.0003}

    # A centre may move by one mean code step at most, which moves a pick
    # by about one code. The code map keeps the specification's largest step.
    variable largest_shift_ghz 0.3
    variable largest_step_ghz 0.5

    bitra::whatif::adopt [namespace current] inductor_coupling {BITRA COUPLING} {
        Read Write toml rows corners drift row_lines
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
# move from the baseline by more than one mean code step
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

# signoff sim's verdict on each named row, from the lines it prints
# ("row stability_k, met on the schematic: 73.4260 (at least 1) at
# fast_cold; ..."): status pass, fail or error, its worst figure, where it
# lies and its limit as {min|max value}. A row that is not printed, or
# printed twice, is a misread log.
proc coupling::sim_verdicts {path rows} {
    set text [Read $path]
    set result [dict create]
    foreach row $rows {
        set found [regexp -all -inline -line "^row [string map {. \\.} $row], (\[^:\]+): (.*)\$" $text]
        if {[llength $found] != 3} {
            Fail "$path prints the row $row [expr {[llength $found] / 3}] times, not once"
        }
        lassign $found line status rest
        set worst ""
        set where ""
        set limit ""
        switch -glob -- $status {
            "met*" {set verdict pass}
            "missed*" {set verdict fail}
            "not measured*" {set verdict error}
            default {Fail "$path gives the row $row the status \"$status\""}
        }
        if {$verdict ne "error"} {
            if {![regexp {^(\S+) [^(]*\(at (least|most) (\S+)\) at ([^;]+)} $rest -> worst bound value where]
                    || ![string is double -strict $worst] || ![string is double -strict $value]} {
                Fail "$path gives the row $row no figure and limit: $line"
            }
            set limit [list [expr {$bound eq "least" ? "min" : "max"}] $value]
        }
        dict set result $row [dict create status $verdict worst $worst where $where limit $limit text $rest]
    }
    return $result
}

# Each corner's figures as signoff sim prints them ("sparam fast_cold:
# rejection_db=52.853..56.637, k_min=9.5712..16.261, ..."): a dict of
# corner to figure to {least greatest}. A corner whose bench failed prints
# its error instead and gets no figures. signoff prints a figure that the
# bench gave as no number (upper_mode_db is nan where no code has an upper
# mode) as "none", and it gets an empty value, which a row that binds on it
# reads as missing.
proc coupling::corner_figures {path bench} {
    set result [dict create]
    foreach {line corner list} [regexp -all -inline -line "^[string map {. \\.} $bench] (\\w+): (.*)\$" [Read $path]] {
        if {[dict exists $result $corner]} {
            Fail "$path prints the figures of $corner twice"
        }
        set figures [dict create]
        if {![regexp {^\w+=} $list]} {
            dict set result $corner $figures
            continue
        }
        foreach item [split $list ,] {
            if {![regexp {^\s*(\w+)=(\S+)\s*$} $item -> name range]} {
                Fail "$path gives $corner the figure \"[string trim $item]\""
            }
            if {$range eq "none"} {
                dict set figures $name {}
                continue
            }
            set bounds [split [string map {.. \0} $range] \0]
            if {[llength $bounds] == 1} {
                lappend bounds [lindex $bounds 0]
            }
            if {[llength $bounds] != 2 || ![string is double -strict [lindex $bounds 0]]
                    || ![string is double -strict [lindex $bounds 1]]} {
                Fail "$path gives $corner the figure $name as \"$range\""
            }
            dict set figures $name $bounds
        }
        dict set result $corner $figures
    }
    return $result
}

# Corners where a step fails: a binding row's figure past its limit, a
# figure or the centres missing, or the code map not holding. A step that
# fails with no corner to blame is blamed on all of them, so that a misread
# never spares a corner.
proc coupling::failing_corners {step rows baseline} {
    set figures [dict get $step figures]
    set failing {}
    dict for {corner centres} [dict get $step centres] {
        set reasons {}
        foreach row $rows {
            set name [lindex [split [dict get $row figure] .] end]
            set limit [dict get [dict get $step verdicts] [dict get $row name] limit]
            if {![dict exists $figures $corner $name] || $limit eq ""
                    || [dict get $figures $corner $name] eq ""} {
                lappend reasons "no $name"
                continue
            }
            lassign [dict get $figures $corner $name] least greatest
            lassign $limit kind value
            if {($kind eq "min" && $least < $value) || ($kind eq "max" && $greatest > $value)} {
                lappend reasons [dict get $row name]
            }
        }
        if {$centres eq "" || ![dict exists $baseline $corner]} {
            lappend reasons "no centres"
        } else {
            lappend reasons {*}[centre_reasons $corner $centres [dict get $baseline $corner]]
        }
        if {[llength $reasons]} {
            lappend failing $corner
        }
    }
    if {![llength $failing] && [llength [dict get $step reasons]]} {
        set failing [dict keys [dict get $step centres]]
    }
    return $failing
}

# Coupling tables
# A step's table is the committed one with its pair's factor replaced, and
# a sign run's holds its one pair alone.

proc coupling::write_table {path pairs purpose} {
    set lines [list "# Generated by scripts/inductor_coupling.tcl for $purpose; do not edit"]
    foreach pair $pairs {
        lappend lines [format "%-4s %-4s %+.6g" {*}$pair]
    }
    Write $path [join $lines \n]\n
}

proc coupling::with_pair {pairs first second k} {
    set index [lsearch -exact -index 0 [lmap pair $pairs {list [lsort [lrange $pair 0 1]]}] [lsort [list $first $second]]]
    if {$index < 0} {
        Fail "the coupling table holds no pair $first and $second"
    }
    lset pairs $index [list {*}[lrange [lindex $pairs $index] 0 1] $k]
    return $pairs
}

# Closed-form couplings of the floor plan's record: {first second k}
proc coupling::floorplan_couplings {path} {
    set pairs {}
    foreach {- first second k} [regexp -all -inline -line {^\s+(\w+)\s+(\w+)\s+M\s+\S+ pH\s+k\s+(\S+)\s*$} [Read $path]] {
        if {![string is double -strict $k]} {
            Fail "$path gives $first and $second the coupling \"$k\""
        }
        lappend pairs [list $first $second $k]
    }
    if {![llength $pairs]} {
        Fail "$path records no coupling"
    }
    return $pairs
}

# Every corner's deck must hold exactly the table's K lines
proc coupling::entered {report_folder corners pairs} {
    variable bench
    foreach corner $corners {
        set deck [file join $report_folder spec $bench $corner $bench.sp]
        set found [lsort [lmap {- first second k} [regexp -all -inline -line {^k_(\w+)_(\w+) \S+ \S+ (\S+)$} [Read $deck]] {
            list $first $second [format %.6g $k]
        }]]
        set wanted [lsort [lmap pair $pairs {list {*}[lrange $pair 0 1] [format %.6g [lindex $pair 2]]}]]
        if {$found ne $wanted} {
            Fail "$deck couples {$found}, where its table asks {$wanted}"
        }
    }
}

# Runs
# Each run is signoff sim of the sparam bench in its own copy of the
# snapshot, with its own coupling table.

proc coupling::start {out folder pairs corners purpose} {
    variable config
    variable table
    variable bench
    set base [file join $out $folder]
    set tree [file join $base tree]
    file delete -force $base
    file mkdir $base
    file copy [file join $out source] $tree
    write_table [file join $tree $table] $pairs $purpose
    set job [Whatif sim_start $tree $config $bench $corners 1 [file join $base sim] \
        [file join $base signoff.log] [file join $base time.txt]]
    dict create folder $folder base $base tree $tree job $job pairs $pairs corners $corners
}

# Verdicts, centres and CPU of a finished run
proc coupling::finish {run rows} {
    variable netlist
    variable bench
    lassign [Whatif signoff_finish [dict get $run job]] wall cpu
    set report_folder [file join [dict get $run base] sim]
    set corners [dict get $run corners]
    set binding [lmap row $rows {if {[dict get $row stretch]} continue; dict get $row name}]
    set verdicts [sim_verdicts [file join [dict get $run base] signoff.log] $binding]
    set figures [corner_figures [file join [dict get $run base] signoff.log] $bench]
    Whatif simulated $report_folder [dict get $run tree] $netlist [list $bench] $corners
    entered $report_folder $corners [dict get $run pairs]
    set centres [dict create]
    foreach corner $corners {
        if {[catch {code_centres [file join $report_folder spec $bench $corner command.log]} list]} {
            set list ""
        }
        dict set centres $corner $list
    }
    dict create folder [dict get $run folder] pairs [dict get $run pairs] verdicts $verdicts \
        figures $figures centres $centres corners $corners wall $wall cpu $cpu
}

# Runs the jobs, each {folder pairs purpose ?corners?}, up to slots at
# once, and returns their results in order
proc coupling::run_all {out jobs corners rows slots} {
    set results [lrepeat [llength $jobs] ""]
    set running [dict create]
    set next 0
    while {$next < [llength $jobs] || [dict size $running]} {
        while {$next < [llength $jobs] && [dict size $running] < $slots} {
            lassign [lindex $jobs $next] folder pairs purpose own
            dict set running $next [start $out $folder $pairs [expr {$own eq "" ? $corners : $own}] $purpose]
            incr next
        }
        after 2000
        dict for {index run} $running {
            if {[Whatif signoff_done [dict get $run job]]} {
                lset results $index [finish $run $rows]
                dict unset running $index
                puts "[dict get $run folder]: [format %.0f [dict get [lindex $results $index] cpu]] s of CPU"
            }
        }
    }
    return $results
}

# Worse signs
# Each pair alone, at +|k| and at -|k|, against the uncoupled bench at one
# corner. A sign keeps a share of each binding row's uncoupled margin to its
# limit, (K - 1) / (K0 - 1) for stability_k for example, and the worse sign
# keeps the smaller least share. Where both keep the same, the sign of the
# closed form stands.

# Worst figure and margin of every row, in the order given
proc coupling::margins {verdicts rows} {
    lmap row $rows {
        if {![dict exists $verdicts $row] || [dict get $verdicts $row status] eq "error"} {
            Fail "the run gives no figure of $row"
        }
        set worst [dict get $verdicts $row worst]
        lassign [dict get $verdicts $row limit] kind value
        list $worst [expr {$kind eq "min" ? $worst - $value : $value - $worst}]
    }
}

proc coupling::share {margins baseline} {
    set least Inf
    foreach figure $margins reference $baseline {
        set margin [lindex $figure 1]
        set start [lindex $reference 1]
        if {$start <= 0} {
            Fail "the uncoupled bench already misses a row ([lindex $reference 0]), so no margin is left to share"
        }
        set least [expr {min($least, $margin / $start)}]
    }
    return $least
}

proc coupling::worse_sign {plus minus baseline closed} {
    set plus_share [share $plus $baseline]
    set minus_share [share $minus $baseline]
    if {$plus_share < $minus_share} {
        return +
    }
    if {$minus_share < $plus_share} {
        return -
    }
    expr {$closed < 0 ? "-" : "+"}
}

proc coupling::sign_record {path context baseline pairs results} {
    dict with context {}
    set cpu [dict get $baseline cpu]
    set heads [lmap row $binding {format %10s $row}]
    set lines [list "# Generated by scripts/inductor_coupling.tcl signs (make inductor-coupling-signs); do not edit" \
        "# sparam bench at $corner on revision $revision, each pair alone at +|k| and at -|k|, |k| the" \
        "# floor plan's closed form, against the bench with no coupling, whose worst [join $binding {, }] are" \
        "# [join [lmap figure $baseline_figures {lindex $figure 0}] {, }]. The worse sign keeps the smaller least share of the" \
        "# uncoupled margins to the rows' limits, and on a tie the closed form's sign stands." \
        "# [format "%-4s %-4s %9s" first second |k|] [join $heads] (at +|k|) [join $heads] (at -|k|) sign"]
    foreach pair $pairs result $results {
        lassign $pair first second closed
        lassign $result plus minus sign
        set figures [lmap figure [list {*}[dict get $plus figures] {*}[dict get $minus figures]] {
            format %10s [lindex $figure 0]
        }]
        lappend lines "  [format "%-4s %-4s %9.6f" $first $second [expr {abs($closed)}]] [join $figures] $sign"
        set cpu [expr {$cpu + [dict get $plus cpu] + [dict get $minus cpu]}]
    }
    lappend lines [format "# %d runs, %.0f s of CPU in all, %.0f s of wall time" [expr {2 * [llength $pairs] + 1}] \
        $cpu [expr {[clock seconds] - $started}]]
    Write $path [join $lines \n]\n
}

proc coupling::choose_signs {out pairs rows slots context} {
    variable sign_corner
    set binding [lmap row $rows {if {[dict get $row stretch]} continue; dict get $row name}]
    set jobs [list [list uncoupled {} "the uncoupled sign run"]]
    foreach pair $pairs {
        lassign $pair first second closed
        set magnitude [expr {abs($closed)}]
        foreach sign {+ -} name {p m} {
            lappend jobs [list ${first}_${second}_$name [list [list $first $second [expr {$sign eq "+" ? $magnitude : -$magnitude}]]] \
                "the sign run of $first and $second"]
        }
    }
    set runs [run_all $out $jobs [list $sign_corner] $rows $slots]
    set baseline [lindex $runs 0]
    set baseline_figures [margins [dict get $baseline verdicts] $binding]
    set results {}
    foreach pair $pairs {plus minus} [lrange $runs 1 end] {
        dict set plus figures [margins [dict get $plus verdicts] $binding]
        dict set minus figures [margins [dict get $minus verdicts] $binding]
        lappend results [list $plus $minus \
            [worse_sign [dict get $plus figures] [dict get $minus figures] $baseline_figures [lindex $pair 2]]]
    }
    dict set context baseline_figures $baseline_figures
    dict set context binding $binding
    dict set context corner $sign_corner
    list $context $baseline $results
}

# Ladders
# One ladder a pair and sign, climbed until its first failing rung. Each
# holds its rungs' results, and is done when a rung fails or none is left.
# A ladder whose first rung fails then steps down through the lower rungs
# at that rung's failing corners, and holds those results apart.

proc coupling::ladders {pairs signs} {
    set ladders {}
    foreach pair $pairs {
        foreach sign $signs {
            lappend ladders [dict create pair $pair sign $sign results {} done 0 below {} corners {} settled 0]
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
    set first [lindex [dict get $ladder results] 0]
    if {[dict get $ladder done] && ![dict get $first passes]} {
        dict set ladder corners [expr {[dict exists $first failing] ? [dict get $first failing] : ""}]
    } else {
        dict set ladder settled 1
    }
    return $ladder
}

# The lower rung to run next, or "" where the ladder needs none
proc coupling::next_lower {ladder lower} {
    if {![dict get $ladder done] || [dict get $ladder settled]} {
        return ""
    }
    lindex $lower [llength [dict get $ladder below]]
}

proc coupling::record_lower {ladder lower step} {
    dict lappend ladder below $step
    if {[dict get $step passes] || [llength [dict get $ladder below]] == [llength $lower]} {
        dict set ladder settled 1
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

# Tolerated |k| of a ladder, the lower rungs counted: {k failed corners},
# k "" where not even the lowest rung run passed, failed the least failing
# step above k, and corners those where the lower rungs were judged ("" for
# a ladder that held its first rung)
proc coupling::tolerance {ladder} {
    lassign [outcome $ladder] tolerated failed
    if {$tolerated ne "" || ![llength [dict get $ladder below]]} {
        return [list $tolerated $failed ""]
    }
    foreach step [dict get $ladder below] {
        if {[dict get $step passes]} {
            set tolerated [dict get $step k]
            break
        }
        set failed $step
    }
    list $tolerated $failed [dict get $ladder corners]
}

# Tolerance of every pair, the smaller of its two signs': {first second k
# plus minus}, with 0 for a sign where no rung run passed. A pair with a
# sign not run is left out, and main writes the table only from every
# pair at every corner.
proc coupling::pair_tolerances {ladders} {
    set pairs [dict create]
    foreach ladder $ladders {
        lassign [tolerance $ladder] k
        if {![llength [dict get $ladder results]]} {
            continue
        }
        if {$k eq ""} {
            set k 0
        }
        dict set pairs [dict get $ladder pair] [dict get $ladder sign] $k
    }
    set result {}
    dict for {pair signs} $pairs {
        if {![dict exists $signs +] || ![dict exists $signs -]} {
            continue
        }
        set plus [dict get $signs +]
        set minus [dict get $signs -]
        lappend result [list {*}$pair [expr {min($plus, $minus)}] $plus $minus]
    }
    return $result
}

proc coupling::tolerance_table {path record pairs} {
    set lines [list "# Generated by scripts/inductor_coupling.tcl ladder (make inductor-coupling); do not edit" \
        "# Coupling factor that each pair of drawn parts tolerates at every corner, from the ladder in $record." \
        "# It is the smaller of the two signs' largest passing rungs, and 0 where not even the lowest rung" \
        "# passed. The floor plan places every pair at a third of it at most." \
        "# first second |k|, then the tolerance at +|k| and at -|k|"]
    foreach pair $pairs {
        lappend lines [format "  %-4s %-4s %-8g # %g %g" {*}$pair]
    }
    Write $path [join $lines \n]\n
}

proc coupling::folder_name {pair sign k} {
    format "%s_%s_%s%s" {*}$pair [expr {$sign eq "+" ? "p" : "m"}] $k
}

# Runs the baseline with every coupling of the table, then every ladder,
# with the other pairs at their table's factors
proc coupling::sweep {out table_pairs ladders rungs lower rows corners slots} {
    set binding [lmap row $rows {if {[dict get $row stretch]} continue; set row}]
    lassign [run_all $out [list [list baseline $table_pairs "the ladder's baseline"]] $corners $rows 1] baseline
    dict set baseline reasons [judge [dict get $baseline verdicts] [dict get $baseline centres] [dict get $baseline centres]]
    dict set baseline passes [expr {![llength [dict get $baseline reasons]]}]
    if {![dict get $baseline passes]} {
        return [list $baseline $ladders]
    }
    while 1 {
        set jobs {}
        set indices {}
        set rises {}
        set index 0
        foreach ladder $ladders {
            set k [next_rung $ladder $rungs]
            set own ""
            set kind climb
            if {$k eq ""} {
                set k [next_lower $ladder $lower]
                set own [dict get $ladder corners]
                set kind lower
            }
            if {$k ne ""} {
                lassign [dict get $ladder pair] first second
                set signed [expr {[dict get $ladder sign] eq "+" ? $k : -$k}]
                lappend jobs [list [folder_name [dict get $ladder pair] [dict get $ladder sign] $k] \
                    [with_pair $table_pairs $first $second $signed] "a ladder step of $first and $second" $own]
                lappend indices $index
                lappend rises [list $k $kind]
            }
            incr index
        }
        if {![llength $jobs]} {
            break
        }
        foreach index $indices rise $rises step [run_all $out $jobs $corners $rows $slots] {
            lassign $rise k kind
            dict set step k $k
            dict set step reasons [judge [dict get $step verdicts] [dict get $step centres] [dict get $baseline centres]]
            dict set step passes [expr {![llength [dict get $step reasons]]}]
            dict set step failing [failing_corners $step $binding [dict get $baseline centres]]
            set ladder [lindex $ladders $index]
            if {$kind eq "climb"} {
                lset ladders $index [record $ladder $rungs $step]
            } else {
                lset ladders $index [record_lower $ladder $lower $step]
            }
            puts [format "%s: %s" [dict get $step folder] [expr {[dict get $step passes] ? "passes" : "fails at [join [dict get $step failing] {, }]: [join [dict get $step reasons] {; }]"}]]
        }
    }
    list $baseline $ladders
}

# Summary of the ladder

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
    set lines [list "Generated by scripts/inductor_coupling.tcl ladder (make inductor-coupling); do not edit" \
        "BITRA drawn inductors, coupling tolerance" "" \
        "Every figure is signoff sim's, from $config (the sparam bench and signoff/bitra.limits.toml's rows" \
        "rejection, stability_k and stability_delta) on the extracted core (capacitance only) with its" \
        "drawn routes inserted by the bench and the extracted bias, at [join $corners {, }], on revision $revision." \
        "Every part is its drawn part's bench model, and every pair couples through a K element between the" \
        "parts' inductors at its factor in $table. A step sets one pair's factor and leaves the others" \
        "there. A step passes where every row passes at every corner and, at every corner and in both" \
        "detector states, every code step lowers the centre by at most $largest_step_ghz GHz and no code's centre moves" \
        "by more than $largest_shift_ghz GHz from the baseline, which holds every pair at its table's factor." \
        "Ladder of |k|: [join $ladder {, }], each pair and sign climbed to its first failing step. A pair and sign" \
        "that fails the first rung steps down through [join $lower {, }] at the corners where it failed, and stops at" \
        "the first rung that passes, since the other corners held the first rung." ""]
    lappend lines "Baseline, every pair at its table's factor (folder baseline)" {*}[step_lines $baseline $rows] \
        [expr {[dict get $baseline passes] ? "  The baseline passes." : "  The baseline fails: [join [dict get $baseline reasons] {; }]."}] ""
    lappend lines "Tolerated coupling" [format "    %-10s %-4s %-12s %-22s %s" pair sign "|k|" "lower rungs at" "least failing step"]
    set cpu [dict get $baseline cpu]
    set steps 1
    foreach each $ladders {
        lassign [tolerance $each] tolerated failed corners
        set pair [join [dict get $each pair] -]
        if {![llength [dict get $each results]]} {
            lappend lines [format "    %-10s %-4s %-12s" $pair [dict get $each sign] "not run"]
            continue
        }
        if {$tolerated eq ""} {
            set run [concat [dict get $each results] [dict get $each below]]
            set tolerated "below [dict get [lindex $run end] k]"
        }
        set next [expr {$failed eq "" ? "none, the ladder's top step passed" \
            : [format "%g fails at %s: %s" [dict get $failed k] [join [dict get $failed failing] {, }] [join [dict get $failed reasons] {; }]]}]
        lappend lines [format "    %-10s %-4s %-12s %-22s %s" $pair [dict get $each sign] $tolerated \
            [expr {$corners eq "" ? "-" : [join $corners ,]}] $next]
        foreach step [concat [dict get $each results] [dict get $each below]] {
            set cpu [expr {$cpu + [dict get $step cpu]}]
            incr steps
        }
    }
    lappend lines "" "Steps"
    foreach each $ladders {
        foreach step [concat [dict get $each results] [dict get $each below]] {
            lappend lines "  [dict get $step folder]: [expr {[dict get $step passes] ? {passes} : "fails at [join [dict get $step failing] {, }]"}]" \
                {*}[step_lines $step $rows] [format "    %.0f s of CPU" [dict get $step cpu]]
        }
    }
    lappend lines "" [format "Time: %d steps, %.0f s wall, %.0f s CPU" $steps [expr {[clock seconds] - $started}] $cpu]
    Write $path [join $lines \n]\n
}

# Main

proc coupling::Options {arguments defaults} {
    set options $defaults
    if {[llength $arguments] % 2} {
        Fail "options come in pairs: $arguments"
    }
    foreach {name value} $arguments {
        set key [string trimleft $name -]
        if {![dict exists $defaults $key]} {
            Fail "unknown option $name (known: [join [lmap key [dict keys $defaults] {string cat -- $key}] {, }])"
        }
        dict set options $key $value
    }
    if {![string is integer -strict [dict get $options j]] || [dict get $options j] < 1} {
        Fail "-j takes a number of cores, not [dict get $options j]"
    }
    return $options
}

# Rungs of the climb and the lower rungs, from their comma lists: the climb
# rises from above 0 to below 1, and the lower rungs fall from below its
# first rung to above 0
proc coupling::rung_lists {ladder lower} {
    set rungs [split $ladder ,]
    set lower_rungs [expr {$lower eq "" ? "" : [split $lower ,]}]
    if {![llength $rungs]} {
        Fail "the ladder has no rung"
    }
    foreach low [list 0 {*}[lrange $rungs 0 end-1]] high $rungs {
        if {!([string is double -strict $high] && $high > $low && $high < 1)} {
            Fail "the ladder $ladder does not rise from above 0 to below 1"
        }
    }
    foreach high [lrange [list [lindex $rungs 0] {*}$lower_rungs] 0 end-1] low $lower_rungs {
        if {!([string is double -strict $low] && $low > 0 && $low < $high)} {
            Fail "the lower rungs $lower do not fall from below [lindex $rungs 0] to above 0"
        }
    }
    list $rungs $lower_rungs
}

proc coupling::main {arguments} {
    variable root
    variable config
    variable bench
    variable table
    variable sign_record
    variable floorplan
    variable ladder
    variable lower
    variable signs
    variable tolerance_table
    variable largest_step_ghz
    variable largest_shift_ghz
    set arguments [lassign $arguments mode]
    set defaults [dict create out [file join $root build coupling $mode] j 2]
    switch -- $mode {
        signs {
            set options [Options $arguments [dict merge $defaults [dict create \
                record [file join $root $sign_record] floorplan [file join $root $floorplan] pairs all]]]
        }
        ladder {
            set options [Options $arguments [dict merge $defaults [dict create \
                summary [file join $root doc inductor_coupling.txt] tolerance [file join $root $tolerance_table] \
                pairs all corners all ladder [join $ladder ,] lower [join $lower ,] signs [join $signs ,]]]]
        }
        default {
            Fail "usage: inductor_coupling.tcl signs|ladder ?-j CORES? ?--out DIR? ?--pairs A:B,...? ?--lower K,...? ..."
        }
    }
    dict with options {}
    if {$mode eq "ladder"} {
        lassign [rung_lists $ladder $lower] rungs lower_rungs
        set ladder_signs [split $signs ,]
        foreach sign $ladder_signs {
            if {$sign ni {+ -}} {
                Fail "a sign is + or -, not $sign"
            }
        }
    }
    set out [file normalize $out]
    file delete -force $out
    file mkdir $out
    set inputs [Whatif prepare $root [file join $out source] $config [list $bench]]
    set context [dict create config $config revision [Whatif revision $root] started [clock seconds]]

    if {$mode eq "signs"} {
        set chosen [floorplan_couplings $floorplan]
        if {$pairs ne "all"} {
            set wanted [lmap pair [split $pairs ,] {lsort [split $pair :]}]
            set chosen [lmap pair $chosen {expr {[lsort [lrange $pair 0 1]] in $wanted ? $pair : [continue]}}]
            if {[llength $chosen] != [llength $wanted]} {
                Fail "$floorplan records [llength $chosen] of the pairs $pairs"
            }
        }
        lassign [choose_signs $out $chosen [dict get $inputs rows] $j $context] context baseline results
        file mkdir [file dirname $record]
        sign_record $record $context $baseline $chosen $results
        puts [Read $record]
        return 0
    }

    set table_pairs [bitra::bench::read_couplings [file join $out source $table]]
    set chosen [lmap pair $table_pairs {lrange $pair 0 1}]
    if {$pairs ne "all"} {
        set chosen [lmap pair [split $pairs ,] {split $pair :}]
        foreach pair $chosen {
            with_pair $table_pairs {*}$pair 0
        }
    }
    set run_corners [expr {$corners eq "all" ? [dict get $inputs corners] : [split $corners ,]}]
    foreach corner $run_corners {
        if {$corner ni [dict get $inputs corners]} {
            Fail "$corner is no corner of the limits"
        }
    }
    dict set context corners $run_corners
    dict set context ladder $rungs
    dict set context lower $lower_rungs
    dict set context table $table
    dict set context largest_step_ghz $largest_step_ghz
    dict set context largest_shift_ghz $largest_shift_ghz
    lassign [sweep $out $table_pairs [ladders $chosen $ladder_signs] $rungs $lower_rungs [dict get $inputs rows] $run_corners $j] baseline ladders
    file mkdir [file dirname $summary]
    summary $summary $context $baseline $ladders [dict get $inputs rows]
    puts [Read $summary]

    # The floor plan reads the tolerances, so they are written only from a
    # ladder of every pair, both signs and every corner.
    set tolerated [pair_tolerances $ladders]
    if {![dict get $baseline passes]} {
        puts "The baseline fails, so $tolerance is not written."
    } elseif {[llength $tolerated] != [llength $table_pairs] || $run_corners ne [dict get $inputs corners]} {
        puts "The ladder ran [llength $tolerated] of [llength $table_pairs] pairs with both signs at [join $run_corners {, }], so $tolerance is not written."
    } else {
        file mkdir [file dirname $tolerance]
        tolerance_table $tolerance "the coupling tolerance record" $tolerated
        puts [Read $tolerance]
    }
    expr {[dict get $baseline passes] ? 0 : 1}
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {coupling::main $::argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
