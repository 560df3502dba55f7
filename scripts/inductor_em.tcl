#!/usr/bin/env tclsh
# Palace solves of the drawn inductors, side by side on the cores

package require Tcl 8.6
namespace eval inductor_em {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    lappend ::auto_path [file join $root lib]
    package require bitra::routes 1.0
    package require bitra::inductor 1.0

    variable parts [file join $root layout inductor_parts.txt]
    variable pi 3.14159265358979

    # 1 GHz to 300 GHz, every 10 GHz through the band that the models fit
    variable freqs {1 10 20 30 40 50 60 70 80 90 100 110 150 200 300}

    # Parts that share a terminal are also solved in one domain at their
    # places in the floor plan. That domain holds every member whole, with
    # no mirror to halve it, so it runs on a coarser mesh and fewer
    # frequencies to fit the memory.
    variable groups {
        lb_lsh {members {lb lsh} options {--size 10 --edge 6 --growth 0.6} freqs {1 20 40 60 80 110}}
    }
    variable floorplan [file join $root layout floorplan.txt]
    variable group_record [file join $root circuits inductor_groups]
}

proc inductor_em::Fail {message} {
    return -code error -errorcode {BITRA INDUCTOR_EM} "inductor_em: $message"
}

# Part table as a dict of name to its row, in its order
proc inductor_em::Table {path} {
    if {[catch {bitra::inductor::read_table $path} table]} {
        Fail $table
    }
    return $table
}

proc inductor_em::part_names {path} {
    dict keys [Table $path]
}

# A part's place in the floor plan: {x y degrees}
proc inductor_em::place {path name} {
    if {![file readable $path]} {
        Fail "$path is not readable"
    }
    set channel [open $path r]
    set found {}
    while {[gets $channel line] >= 0} {
        set words [lindex [split $line #] 0]
        if {[lindex $words 0] eq "part" && [lindex $words 1] eq $name} {
            set found [lrange $words 2 4]
        }
    }
    close $channel
    if {[llength $found] != 3 || ![string is double -strict [lindex $found 0]] \
            || ![string is double -strict [lindex $found 1]] || ![string is integer -strict [lindex $found 2]]} {
        Fail "$path places no part $name as part NAME X Y DEGREES"
    }
    return $found
}

# One part file of a group's members at their places
proc inductor_em::compose {group folder} {
    variable root
    variable groups
    variable floorplan
    lassign [Tools] python
    set members {}
    foreach name [dict get $groups $group members] {
        lappend members --member $name [file join $folder $name.json] {*}[place $floorplan $name]
    }
    set part [file join $folder $group.json]
    exec $python [file join $root scripts inductor_em.py] group --name $group --out $part {*}$members 2>@1
    return $part
}

# Series permittivity of the stack's dielectrics between two heights
proc inductor_em::Permittivity {layers lower upper} {
    set sum 0.0
    dict for {name fields} $layers {
        if {[dict get $fields kind] ne "dielectric"} {
            continue
        }
        set bottom [expr {max([dict get $fields bottom], $lower)}]
        set top [expr {min([dict get $fields top], $upper)}]
        if {$top > $bottom} {
            set sum [expr {$sum + ($top - $bottom) / [dict get $fields er]}]
        }
    }
    if {$sum <= 0.0} {
        Fail "no dielectric between $lower and $upper um"
    }
    expr {($upper - $lower) / $sum}
}

# Heights and conductivities for the mesh, in um over the substrate
# Below the Metal1 plane the thin layers (trench, field oxide, nitride) are
# one slab of their series permittivity, so that the mesh stays coarse there.
proc inductor_em::stack_json {{itf ""}} {
    set layers [bitra::routes::stack $itf]
    set plane [dict get $layers Metal1 top]
    set entries {}
    foreach {key name} {topmetal2 TopMetal2 topmetal1 TopMetal1} {
        set fields [dict get $layers $name]
        set thickness [dict get $fields thickness]
        set sigma [expr {1.0 / ([dict get $fields rpsq] * $thickness * 1e-6)}]
        lappend entries [format {"%s": {"bottom": %.6g, "top": %.6g, "thickness": %.6g, "sigma": %.6g}} \
            $key [dict get $fields bottom] [dict get $fields top] $thickness $sigma]
    }

    # TopVia2 arrays are meshed as blocks, so their metal is spread over the
    # block: one 0.9 um via of 1.1 ohm on a 1.96 um pitch.
    set via_bottom [dict get $layers TopMetal1 top]
    set via_top [dict get $layers TopMetal2 bottom]
    set height [expr {$via_top - $via_bottom}]
    set via_sigma [expr {$height * 1e-6 / (1.1 * 0.81e-12) * 0.81 / (1.96 * 1.96)}]
    lappend entries [format {"topvia2": {"bottom": %.6g, "top": %.6g, "thickness": %.6g, "sigma": %.6g}} \
        $via_bottom $via_top $height $via_sigma]
    lappend entries "\"plane\": $plane"

    # Slabs above the plane, neighbours of one permittivity merged
    set top 0.0
    dict for {name fields} $layers {
        set top [expr {max($top, [dict get $fields top])}]
    }
    set slabs [list [list 0.0 $plane [Permittivity $layers 0.0 $plane]]]
    set bounds {}
    dict for {name fields} $layers {
        if {[dict get $fields kind] eq "dielectric" && [dict get $fields top] > $plane} {
            lappend bounds [list [expr {max([dict get $fields bottom], $plane)}] [dict get $fields top] \
                [dict get $fields er]]
        }
    }
    foreach bound [lsort -real -index 0 $bounds] {
        lassign $bound lower upper er
        lassign [lindex $slabs end] last_lower last_upper last_er
        if {abs($lower - $last_upper) > 1e-9} {
            Fail "the dielectrics leave a gap at $last_upper um"
        }
        if {$er == $last_er} {
            lset slabs end [list $last_lower $upper $er]
        } else {
            lappend slabs [list $lower $upper $er]
        }
    }
    set text [join [lmap slab $slabs {format {[%s, %s, %.6g]} {*}$slab}] ", "]
    lappend entries "\"dielectrics\": \[$text\]"
    return "\{[join $entries ",\n "]\}\n"
}

# Closed form of a circular loop with the area of a single octagonal turn
# of track width w, inner width d across flats and metal thickness t, in um:
# L = mu0 R (ln(8 R / a) - 2), a = 0.2235 (w + t) the track's mean distance
proc inductor_em::loop_inductance {w d t} {
    variable pi
    set across [expr {($d + $w) * 1e-6}]
    set area [expr {2.0 * (sqrt(2.0) - 1.0) * $across ** 2}]
    set radius [expr {sqrt($area / $pi)}]
    set mean [expr {0.2235 * ($w + $t) * 1e-6}]
    expr {4e-7 * $pi * $radius * (log(8.0 * $radius / $mean) - 2.0)}
}

# A straight TopMetal2 strip over the Metal1 plane, pins at both ends, as
# a part file for the solver's known-answer check
proc inductor_em::strip_part {name width length} {
    set half [expr {$width / 2.0}]
    set outline [format {[[%g, -1], [%g, -1], [%g, %g], [%g, %g]]} -$half $half $half [expr {$length + 1}] \
        -$half [expr {$length + 1}]]
    set first [format {{"layer": "topmetal2", "box": [%g, -1, %g, 1], "node": "a"}} -$half $half]
    set second [format {{"layer": "topmetal2", "box": [%g, %g, %g, %g], "node": "b", "side": "top"}} \
        -$half [expr {$length - 1}] $half [expr {$length + 1}]]
    format {{"name": "%s", "cell": "%s", "w": %g, "s": 0, "d": 0, "turns": 0, "pins": [%s, %s], "shapes": {"topmetal2": [%s]}}} \
        $name $name $width $first $second $outline
}

proc inductor_em::Read {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc inductor_em::Write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc inductor_em::Tools {} {
    variable root
    set python [file join $root build venv bin python]
    set palace [file join $root build venv bin palace]
    foreach tool [list $python $palace] {
        if {![file executable $tool]} {
            Fail "$tool is missing: make venv builds it"
        }
    }
    list $python $palace
}

# One solve of a part file at the given frequencies (GHz)
proc inductor_em::job {name part stack out touchstone freqs options} {
    variable root
    if {![file readable $part]} {
        Fail "$part is missing: make inductor-cells draws it"
    }
    lassign [Tools] python palace
    list $name [list $python [file join $root scripts inductor_em.py] --part $part --stack $stack --out $out \
        --touchstone $touchstone --freqs [join $freqs ,] --palace $palace {*}$options]
}

# The mesh of a solve read back: an error where a PEC face lies inside
# the part's IND marker, so that the part was not solved over its window
proc inductor_em::window {part mesh} {
    variable root
    lassign [Tools] python
    exec $python [file join $root scripts inductor_em.py] window --part $part --mesh $mesh 2>@1
}

# Runs the jobs, at most cores at a time; returns {name status line} each
proc inductor_em::run_jobs {jobs cores} {
    set queue $jobs
    set running [dict create]
    set results {}
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $cores} {
            set queue [lassign $queue entry]
            lassign $entry name command
            set channel [open "|[list {*}$command 2>@1]" r]
            dict set running $name $channel
        }
        # Wait on the oldest run; the others keep going meanwhile
        set name [lindex [dict keys $running] 0]
        set channel [dict get $running $name]
        set output [read $channel]
        set status ok
        if {[catch {close $channel} message]} {
            set status failed
            append output $message
        }
        dict unset running $name
        set line [lindex [split [string trim $output] \n] end]
        puts "$name $status: $line"
        lappend results [list $name $status $line]
    }
    return $results
}

proc inductor_em::Stack {folder} {
    set stack [file join $folder stack.json]
    file mkdir $folder
    Write $stack [stack_json]
    return $stack
}

# Figures of a one-frequency solve: l_eff, r (series branch), cp and cn
proc inductor_em::Spot {path} {
    set solve [bitra::inductor::read_solve $path 1]
    bitra::inductor::point [lindex [dict get $solve freqs] 0] [lindex [bitra::inductor::admittances $solve] 0]
}

# Known-answer strip, one mesh refinement and the mirrored half against the
# whole, each judged and recorded
proc inductor_em::check {folder record cores options} {
    variable root
    variable pi
    set stack [Stack $folder]
    set work [file join $folder check]
    file mkdir $work
    set lengths {50 100}
    set jobs {}
    foreach length $lengths {
        set part [file join $work strip$length.json]
        Write $part [strip_part strip$length 8.0 $length]\n
        lappend jobs [job strip$length $part $stack [file join $work strip$length] \
            [file join $work strip$length.s2p] 10 $options]
    }
    set part [file join $folder l2.json]
    lappend jobs [job l2 $part $stack [file join $work l2] [file join $work l2.s2p] 40 $options] \
        [job l2_fine $part $stack [file join $work l2_fine] [file join $work l2_fine.s2p] 40 \
            [list {*}$options --size 3 --edge 1.5]] \
        [job l2_full $part $stack [file join $work l2_full] [file join $work l2_full.s2p] 40 \
            [list {*}$options --full]]
    set results [run_jobs $jobs $cores]
    foreach result $results {
        if {[lindex $result 1] ne "ok"} {
            Fail "check solve [lindex $result 0] failed: [lindex $result 2]"
        }
    }
    judge $work $lengths $results $record
}

# Figures and verdicts of the check's solves, written to the record
proc inductor_em::judge {work lengths results record} {
    variable pi
    set lines [list "Solves:"]
    foreach result $results {
        lappend lines "  [lindex $result 0]: [lindex $result 2]"
    }
    set failures 0

    # Strip: the difference of two lengths drops the ends and the ports. The
    # closed form gives the external inductance, so the metal's internal
    # reactance, about its AC resistance at 10 GHz, comes off the solve's.
    foreach length $lengths {
        set spot($length) [Spot [file join $work strip$length.s2p]]
    }
    set span [expr {([lindex $lengths 1] - [lindex $lengths 0]) * 1e-6}]
    set omega [expr {2 * $pi * 10e9}]
    set first $spot([lindex $lengths 0])
    set second $spot([lindex $lengths 1])
    set inductance [expr {(([dict get $second l_eff] - [dict get $first l_eff])
        - ([dict get $second r] - [dict get $first r]) / $omega) / $span}]
    set capacitance [expr {(([dict get $second cp] + [dict get $second cn])
        - ([dict get $first cp] + [dict get $first cn])) / $span}]
    set line [bitra::routes::per_length metal7 8.0]
    set l_off [expr {$inductance / [dict get $line l] - 1}]
    set c_off [expr {$capacitance / [dict get $line c] - 1}]
    lappend lines [format "TopMetal2 strip 8 um wide over Metal1, %s and %s um at 10 GHz:" {*}$lengths] \
        [format "  L' %.4f nH/mm against %.4f nH/mm closed form (%+.1f %%)" [expr {$inductance * 1e6}] \
            [expr {[dict get $line l] * 1e6}] [expr {$l_off * 100}]] \
        [format "  C' %.4f fF/um against %.4f fF/um closed form (%+.1f %%)" [expr {$capacitance * 1e9}] \
            [expr {[dict get $line c] * 1e9}] [expr {$c_off * 100}]]
    foreach {name off} [list L' $l_off C' $c_off] {
        if {abs($off) > 0.05} {
            lappend lines "  FAIL: $name is more than 5 % off the closed form"
            incr failures
        }
    }

    # Refinement and mirror, on l2 at 40 GHz
    set base [Spot [file join $work l2.s2p]]
    foreach {name limit title} {l2_fine 0.02 "refined mesh (3 um, edges 1.5 um)" l2_full 0.01 "whole part, not its mirrored half"} {
        set other [Spot [file join $work $name.s2p]]
        lappend lines "l2 at 40 GHz, $title against the solve's mesh:"
        foreach figure {l_eff cp cn} {
            set off [expr {[dict get $other $figure] / [dict get $base $figure] - 1}]
            set scale [expr {$figure eq "l_eff" ? 1e12 : 1e15}]
            lappend lines [format "  %-5s %8.3f against %8.3f %s (%+.2f %%)" $figure [expr {[dict get $other $figure] * $scale}] \
                [expr {[dict get $base $figure] * $scale}] [expr {$figure eq "l_eff" ? "pH" : "fF"}] [expr {$off * 100}]]
            if {abs($off) > $limit} {
                lappend lines [format "  FAIL: %s moves by more than %g %%" $figure [expr {$limit * 100}]]
                incr failures
            }
        }
    }
    set text "# Generated by scripts/inductor_em.tcl --check; do not edit\n[join $lines \n]\n"
    Write [file join $record inductor_em_check.txt] $text
    puts -nonewline $text
    expr {$failures ? 1 : 0}
}

# A recorded solve as a result {name status line}, its line from its header
proc inductor_em::recorded {record name} {
    set path [file join $record $name.s2p]
    if {![file readable $path]} {
        return [list $name failed "no solve $path"]
    }
    if {[catch {recorded_line $path $name} line]} {
        return [list $name failed $line]
    }
    list $name ok $line
}

proc inductor_em::recorded_line {path name} {
    set text [Read $path]
    if {![regexp {! mesh (\d+) tetrahedra} $text -> tetrahedra]
            || ![regexp {! cpu ([0-9.]+) s palace, [0-9.]+ s mesh, peak (\d+) MB} $text -> cpu memory]} {
        Fail "$path has no mesh or cpu line"
    }
    set count [llength [Blocks $path $text]]
    return "inductor_em: $name $tetrahedra tetrahedra, $count frequencies, $cpu s cpu, $memory MB"
}

# Data blocks of a Touchstone file as a list of {GHz lines}: a block is a
# frequency's first line and the indented rows that follow it
proc inductor_em::Blocks {path text} {
    set blocks {}
    foreach line [split $text \n] {
        if {$line eq "" || [string index $line 0] in {! #}} {
            continue
        }
        if {[string is space [string index $line 0]]} {
            if {![llength $blocks]} {
                Fail "$path: a matrix row before any frequency"
            }
            lset blocks end 1 [list {*}[lindex $blocks end 1] $line]
            continue
        }
        set ghz [lindex $line 0]
        if {![string is double -strict $ghz]} {
            Fail "$path: \"$line\" starts with no frequency"
        }
        lappend blocks [list $ghz [list $line]]
    }
    return $blocks
}

# Runs of one solve over shares of its frequencies, written as one file:
# the first run's header with the CPU summed and the peak the largest
proc inductor_em::merge {target paths} {
    set blocks {}
    set cpu 0.0
    set mesh_seconds 0.0
    set peak 0
    set header {}
    foreach path $paths {
        if {![file readable $path]} {
            Fail "$path is missing, so the split solve cannot be merged"
        }
        set text [Read $path]
        if {![regexp {! cpu ([0-9.]+) s palace, ([0-9.]+) s mesh, peak (\d+) MB} $text -> seconds meshing memory]} {
            Fail "$path has no cpu line"
        }
        set cpu [expr {$cpu + $seconds}]
        set mesh_seconds [expr {$mesh_seconds + $meshing}]
        set peak [expr {max($peak, $memory)}]
        if {![llength $header]} {
            set header [lsearch -all -inline -regexp [split $text \n] {^[!#]}]
        }
        lappend blocks {*}[Blocks $path $text]
    }
    set ghz [lmap block $blocks {lindex $block 0}]
    if {[llength [lsort -unique -real $ghz]] != [llength $ghz]} {
        Fail "the runs of [file tail $target] share a frequency"
    }
    set lines {}
    foreach line $header {
        if {[string match "! cpu *" $line]} {
            set line [format "! cpu %.1f s palace, %.1f s mesh, peak %d MB, in %d runs" $cpu $mesh_seconds $peak [llength $paths]]
        }
        lappend lines $line
    }
    foreach block [lsort -real -index 0 $blocks] {
        lappend lines {*}[lindex $block 1]
    }
    Write $target [join $lines \n]\n
}

# Where a solve's header names another drawing than the table's row, the
# difference as text, else ""
proc inductor_em::Stale {path row} {
    set text [Read $path]
    if {![regexp -line {^! part \S+ cell \S+ w (\S+) s (\S+) d (\S+) turns (\S+)} $text -> w s d turns]} {
        return "$path names no drawing"
    }
    set want [dict filter $row key w s d turns]
    foreach key {w s d turns} {
        if {abs([set $key] - [dict get $want $key]) > 1e-6} {
            return "the solve has $key [set $key], the table [dict get $want $key]"
        }
    }
    return ""
}

# Recorded figures of every part, failures too, each against its target
# within 2 % and the specification's Q of 15
proc inductor_em::summary {names results record} {
    variable parts
    set lines [list "# Generated by scripts/inductor_em.tcl from the solves in [file tail $record]; do not edit" \
        "Every part over its open window, the Metal1 plane ground beyond its IND marker only." \
        [format "%-4s %-22s %6s %8s %7s %5s %7s %7s %-15s %s" part drawn target L_eff off Q Cp Cn SRF solve] \
        [format "%-4s %-22s %6s %8s %7s %5s %7s %7s %-15s" "" "" pH pH % "" fF fF ""]]
    set table [Table $parts]
    set misses {}
    foreach result $results {
        lassign $result name status line
        set row [dict get $table $name]
        lassign [lmap key {kind w s d turns lead} {dict get $row $key}] kind w s d turns lead
        if {$kind eq "strip"} {
            set drawn [format "strip w %g, %g um" $w $d]
        } else {
            set drawn [format "%g/%g/%g/%d%s" $w $s $d $turns [expr {$lead > 0 ? ", lead $lead" : ""}]]
        }
        if {$status ne "ok"} {
            lappend lines [format "%-4s %-22s %6s  failed: %s" $name $drawn [dict get $row target] $line]
            lappend misses "$name failed"
            continue
        }
        set solve [bitra::inductor::read_solve [file join $record $name.s2p]]
        set stale [Stale [file join $record $name.s2p] $row]
        if {$stale ne ""} {
            lappend lines [format "%-4s %-22s %6s  stale: %s" $name $drawn [dict get $row target] $stale]
            lappend misses "$name has a stale solve"
            continue
        }
        if {[catch {bitra::inductor::solve_figures [dict get $solve freqs] [bitra::inductor::admittances $solve]} figures]} {
            lappend lines [format "%-4s %-22s %6s  no figures: %s" $name $drawn [dict get $row target] $figures]
            lappend misses "$name has no figures"
            continue
        }
        set l_eff [expr {[dict get $figures l_eff] * 1e12}]
        set off [expr {($l_eff / [dict get $row target] - 1) * 100}]
        lappend lines [format "%-4s %-22s %6g %8.2f %+7.2f %5.1f %7.2f %7.2f %-15s %s" $name $drawn [dict get $row target] \
            $l_eff $off [dict get $figures q] [expr {[dict get $figures cp] * 1e15}] [expr {[dict get $figures cn] * 1e15}] \
            [bitra::inductor::srf_text $figures] $line]
        if {abs($off) > 2.0} {
            lappend misses [format "%s L_eff %.1f %% off its target" $name $off]
        }
        if {[dict get $figures q] < $bitra::inductor::q_spec} {
            lappend misses [format "%s Q %.1f, below %g" $name [dict get $figures q] $bitra::inductor::q_spec]
        }
    }
    variable groups
    variable group_record
    dict for {group fields} $groups {
        set notes {}
        foreach name [dict get $fields members] {
            set path [file join $group_record $group $name.s2p]
            if {![file readable $path]} {
                continue
            }
            set notes [lsearch -all -inline [split [Read $path] \n] "! k of *"]
            set together [bitra::inductor::read_solve $path]
            set with [bitra::inductor::solve_figures [dict get $together freqs] [bitra::inductor::admittances $together]]
            lappend lines [format "%s in group %s (%s): L_eff %.2f pH, Q %.1f, Cp %.2f fF, Cn %.2f fF at 40 GHz" \
                $name $group [dict get $fields options] [expr {[dict get $with l_eff] * 1e12}] [dict get $with q] \
                [expr {[dict get $with cp] * 1e15}] [expr {[dict get $with cn] * 1e15}]]
        }
        foreach note $notes {
            lappend lines "$group: [string range $note 2 end]"
        }
    }
    lappend lines "Drawn is w/s/d/turns in um, with any paired lead beyond the PCell's own. Figures at 40 GHz," \
        "L_eff from Y12 and off its target, Q from Y11 with the second pin grounded, Cp and Cn each pin's" \
        "capacitance to vss, SRF where Im(Y11) first rises through zero."
    if {[llength $misses]} {
        lappend lines "Misses: [join $misses {; }]."
    } else {
        lappend lines "Every part lies within 2 % of its target with a Q of at least 15."
    }
    join $lines \n
}

proc inductor_em::main {arguments} {
    variable parts
    variable root
    variable freqs
    variable groups
    variable group_record
    set folder [file join $root build inductors]
    set record [file join $root circuits inductor_solves]
    set summary [file join $root doc inductor_em.txt]
    set cores 4
    set checking 0
    set summarizing 0
    set split 1
    set only {}
    set options {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        if {$option eq "--check"} {
            set checking 1
            continue
        }
        if {$option eq "--summarize"} {
            set summarizing 1
            continue
        }
        if {![llength $arguments]} {
            Fail "$option needs a value"
        }
        set arguments [lassign $arguments value]
        switch -- $option {
            --out {set folder [file normalize $value]}
            --record {set record [file normalize $value]}
            --summary {set summary [file normalize $value]}
            -j {set cores $value}
            --split {set split $value}
            --only {set only $value}
            --freqs {set freqs [split $value ,]}
            --size - --edge - --growth - --order - --adaptive {lappend options $option $value}
            default {Fail "unknown option $option (--out, --record, --summary, --check, --summarize, -j, --split, --only, --freqs, --size, --edge, --growth, --order, --adaptive)"}
        }
    }
    if {![string is integer -strict $cores] || $cores < 1} {
        Fail "-j takes a number of cores, not $cores"
    }
    if {![string is integer -strict $split] || $split < 1} {
        Fail "--split takes a number of runs a solve, not $split"
    }
    if {$checking} {
        return [check $folder [file dirname $summary] $cores $options]
    }
    set names [part_names $parts]
    if {$summarizing} {
        Write $summary [summary $names [lmap name $names {recorded $record $name}] $record]\n
        return 0
    }
    set wanted_groups [dict keys $groups]
    if {[llength $only]} {
        foreach name $only {
            if {$name ni $names && ![dict exists $groups $name]} {
                Fail "$name is no part of $parts and no group"
            }
        }
        set wanted_groups [lmap name $only {if {![dict exists $groups $name]} continue; set name}]
        set names [lmap name $only {if {[dict exists $groups $name]} continue; set name}]
    }
    file mkdir $record
    set stack [Stack $folder]

    # Every part alone, then each group whose members are all solved
    set solves {}
    foreach name $names {
        lappend solves [dict create name $name part [file join $folder $name.json] \
            touchstone [file join $record $name.s2p] freqs $freqs options $options members {}]
    }
    foreach group $wanted_groups {
        set fields [dict get $groups $group]
        set part [compose $group $folder]
        set folder_of_members [file join $group_record $group]
        file mkdir $folder_of_members
        lappend solves [dict create name $group part $part touchstone [file join $group_record $group.s4p] \
            freqs [dict get $fields freqs] options [list {*}$options {*}[dict get $fields options]] \
            members $folder_of_members]
    }

    # A split solve runs its frequencies in turn over several jobs
    set jobs {}
    foreach solve $solves {
        dict with solve {
            for {set index 0} {$index < $split} {incr index} {
                set share {}
                foreach hertz $freqs position [lsearch -all $freqs *] {
                    if {$position % $split == $index} {
                        lappend share $hertz
                    }
                }
                if {![llength $share]} {
                    continue
                }
                set out [file join $folder solve $name [expr {$split > 1 ? "run$index" : ""}]]
                set extra $options
                set target $touchstone
                if {$split > 1} {
                    set target [file join $out [file tail $touchstone]]
                }
                if {$members ne ""} {
                    set members_out [expr {$split > 1 ? [file join $out members] : $members}]
                    file mkdir $members_out
                    lappend extra --members $members_out
                }
                lappend jobs [job $name#$index $part $stack $out $target $share $extra]
            }
        }
    }
    set outcome [dict create]
    foreach result [run_jobs $jobs $cores] {
        lassign $result job status line
        set name [lindex [split $job #] 0]
        if {![dict exists $outcome $name] || [lindex [dict get $outcome $name] 0] eq "ok"} {
            dict set outcome $name [list $status $line]
        }
    }

    # Merged, read back, and each group's members reported with it
    set results {}
    set failed_groups {}
    foreach solve $solves {
        dict with solve {
            lassign [dict get $outcome $name] status line
            set runs [lsort [glob -nocomplain -directory [file join $folder solve $name] run*]]
            if {$status eq "ok" && $split > 1} {
                if {[catch {
                    merge $touchstone [lmap run $runs {file join $run [file tail $touchstone]}]
                    if {$members ne ""} {
                        foreach path [glob -directory [file join [lindex $runs 0] members] *.s2p] {
                            set tail [file tail $path]
                            merge [file join $members $tail] [lmap run $runs {file join $run members $tail}]
                        }
                    }
                    set line [recorded_line $touchstone $name]
                } message]} {
                    set status failed
                    set line $message
                }
            }
            set mesh [file join $folder solve $name [expr {$split > 1 ? "run0" : ""}] part.msh]
            if {$status eq "ok" && [catch {window $part $mesh} message]} {
                set status failed
                set line $message
            }
            if {$members eq ""} {
                lappend results [list $name $status $line]
            } else {
                puts "$name $status: $line"
                if {$status ne "ok"} {
                    lappend failed_groups $name
                }
            }
        }
    }
    Write $summary [summary $names $results $record]\n
    set failed [lmap result $results {if {[lindex $result 1] eq "ok"} continue; lindex $result 0}]
    lappend failed {*}$failed_groups
    if {[llength $failed]} {
        puts "inductor_em: [llength $failed] of [llength $results] solves failed: [join $failed {, }]"
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {inductor_em::main $argv} status]} {
        puts stderr $status
        exit 2
    }
    exit $status
}
