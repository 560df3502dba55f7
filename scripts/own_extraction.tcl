#!/usr/bin/env tclsh
# Own extraction of a cell with drawn inductors: signoff's extraction of the rest, and each part as the kit's inductor2

package require Tcl 8.6

namespace eval own_extraction {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable helper [file join $root layout own_extraction.py]
    variable usage "usage: own_extraction.tcl --gds FILE --top CELL --parts {CELL ...} --schematic FILE --out FILE\
        \[--work DIR\] \[--ground NET\] \[--library MODELS.spice --model FILE\]"
}

proc own_extraction::fail {message} {
    return -code error -errorcode {OWN_EXTRACTION} $message
}

proc own_extraction::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path cannot be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc own_extraction::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# SPICE lines with their continuations joined and comments dropped
proc own_extraction::spice_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && $lines ne {}} {
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# Words of an element line that carry no "="
proc own_extraction::positional {line} {
    lmap word [regexp -all -inline {\S+} $line] {
        if {[string first = $word] >= 0} continue
        set word
    }
}

proc own_extraction::nodes_of {line} {
    set words [positional $line]
    switch -- [string toupper [string index $line 0]] {
        C - R - L {
            return [lrange $words 1 2]
        }
        default {
            return [lrange $words 1 end-1]
        }
    }
}

# Subcircuits of a netlist: name -> {ports {...} lines {...}}
proc own_extraction::subcircuits {text source} {
    set found [dict create]
    set inside ""
    foreach line [spice_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt"} {
            if {$inside ne ""} {
                fail "$source: .subckt [lindex $words 1] opens inside $inside"
            }
            set inside [lindex $words 1]
            dict set found $inside [dict create ports [positional [lrange $words 2 end]] lines {}]
        } elseif {$key eq ".ends"} {
            if {$inside eq ""} {
                fail "$source: .ends with no open .subckt"
            }
            set inside ""
        } elseif {$inside ne ""} {
            dict with found $inside {
                lappend lines $line
            }
        }
    }
    if {$inside ne ""} {
        fail "$source: .subckt $inside has no .ends"
    }
    return $found
}

proc own_extraction::tool {name} {
    if {[auto_execok $name] eq ""} {
        fail "$name is not on the PATH"
    }
    return [auto_execok $name]
}

# The Python that holds KLayout's module, which starts far quicker than klayout
proc own_extraction::python {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        return [list $::env(PYTHON_EXE)]
    }
    return [tool python3]
}

proc own_extraction::magicrc {} {
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file isfile $path]} {
        fail "no Magic start-up file $path"
    }
    return $path
}

# Layout copies

# Writes WORK/rest.gds (top cell TOP_rest) and WORK/abstract.gds, and
# returns {sizes {CELL {w s d nr_r}} places {CELL count}}
proc own_extraction::abstract {gds top parts work} {
    variable helper
    if {![file isfile $gds]} {
        fail "no GDS $gds"
    }
    file mkdir $work
    set record [file join $work parts.txt]
    set log [file join $work klayout.log]
    file delete $record
    set status [catch {exec {*}[python] $helper gds=$gds top=$top parts=[join $parts] \
        rest=[file join $work rest.gds] rest_top=${top}_rest abstract=[file join $work abstract.gds] \
        record=$record >& $log}]
    set said [regexp -all -inline -line {own_extraction\.py: .*$} [read_text $log]]
    if {$said ne {}} {
        fail [string map {"own_extraction.py: " ""} [lindex $said 0]]
    }
    if {$status || ![file isfile $record]} {
        fail "the layout copies were not written, see $log"
    }

    set sizes [dict create]
    set places [dict create]
    foreach line [split [read_text $record] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            part {
                dict set sizes [lindex $words 1] [lrange $words 2 5]
            }
            place {
                dict incr places [lindex $words 1]
            }
        }
    }
    foreach cell $parts {
        if {![dict exists $sizes $cell] || ![dict exists $places $cell]} {
            fail "$record lacks part $cell"
        }
    }
    return [dict create sizes $sizes places $places]
}

# Connections

# Magic extracts the abstract copy with each part as a black box; returns
# {instance cell p_net n_net} for every part placed
proc own_extraction::connections {abstract top parts places work} {
    file mkdir $work
    set script [file join $work connections.tcl]
    set netlist [file join $work connections.spice]
    set log [file join $work connections.log]
    file delete $netlist
    set lines [list "drc off" "gds read [list [file normalize $abstract]]"]
    foreach cell $parts {
        lappend lines "load $cell" "property LEFview TRUE" "select top cell" "port p index 1" "port n index 2"
    }
    lappend lines "load $top" "select top cell" "expand" "extract do local" "ext2spice lvs" \
        "ext2spice hierarchy on" "ext2spice subcircuit top on" "extract no capacitance" "extract no coupling" \
        "extract no resistance" "extract do aliases" "extract all" "ext2spice -o [file tail $netlist]"
    write_text $script [string map [list @BODY@ [join $lines \n]] {crashbackups stop
if {[catch {
@BODY@
} problem]} {
    puts "own_extraction: Magic failed: $problem"
} else {
    puts "own_extraction: Magic finished"
}
quit -noprompt
}]

    set here [pwd]
    cd $work
    set status [catch {exec {*}[tool magic] -dnull -noconsole -rcfile [magicrc] $script < /dev/null >& $log}]
    cd $here
    set said [read_text $log]
    if {[regexp -line {own_extraction: Magic failed: .*$} $said problem]} {
        fail "[string range $problem 16 end] (see $log)"
    }
    if {$status || ![string match "*own_extraction: Magic finished*" $said] || ![file isfile $netlist]} {
        fail "Magic did not extract $abstract, see $log"
    }

    set found [subcircuits [read_text $netlist] $netlist]
    foreach cell $parts {
        if {![dict exists $found $cell]} {
            fail "Magic wrote no black box for $cell"
        }
        if {[dict get $found $cell ports] ne {p n}} {
            fail "Magic gave $cell the ports [dict get $found $cell ports], not p n"
        }
    }
    if {![dict exists $found $top]} {
        fail "$netlist holds no .subckt $top"
    }
    set calls {}
    foreach line [dict get $found $top lines] {
        set words [positional $line]
        set cell [lindex $words end]
        if {[string toupper [string index $line 0]] ne "X" || $cell ni $parts} {
            continue
        }
        if {[llength $words] != 4} {
            fail "'$line' does not give $cell two nets"
        }
        lassign $words instance p n
        foreach pin {p n} net [list $p $n] {
            # Magic makes up a name for a net with no label (a_120_45#), or
            # gives it the black box's own pin (bitra_l2_0/n)
            if {[string match "*#" $net] || [string first / $net] >= 0} {
                fail "pin $pin of $instance ($cell) is on a net with no label ($net), which no other extraction can name"
            }
        }
        if {$p eq $n} {
            fail "pins p and n of $instance ($cell) are both on net $p"
        }
        lappend calls [list $instance $cell $p $n]
    }
    foreach cell $parts {
        set count [llength [lsearch -all -index 1 $calls $cell]]
        if {$count != [dict get $places $cell]} {
            fail "Magic found $count of $cell, and the layout places [dict get $places $cell]"
        }
    }
    return $calls
}

# The rest by signoff

# The schematic without the inductor2 instances of its top cell, which is
# renamed, and with its includes made absolute so that it can live elsewhere
proc own_extraction::rest_schematic {schematic top rest_top} {
    set folder [file dirname [file normalize $schematic]]
    set out {}
    set inside 0
    set dropping 0
    set dropped 0
    set seen 0
    foreach line [split [read_text $schematic] \n] {
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$dropping && [string index [string trim $line] 0] eq "+"} {
            continue
        }
        set dropping 0
        if {$key in {.include .inc}} {
            set path [string trim [lindex $words 1] {"'}]
            lappend out ".include [file normalize [file join $folder $path]]"
        } elseif {$key eq ".subckt" && [string equal -nocase [lindex $words 1] $top]} {
            set inside 1
            set seen 1
            lappend out [join [lreplace $words 1 1 $rest_top]]
        } elseif {$inside && $key eq ".ends"} {
            set inside 0
            lappend out ".ends $rest_top"
        } elseif {$inside && [string match -nocase x* $key] && [string tolower [lindex [positional $line] end]] eq "inductor2"} {
            set dropping 1
            incr dropped
        } else {
            lappend out $line
        }
    }
    if {!$seen} {
        fail "$schematic holds no .subckt $top"
    }
    return [list [join $out \n] $dropped]
}

# signoff's own extraction (its npn13G2 mends, its net names) of the rest,
# matched against the schematic without the parts
proc own_extraction::signoff_rest {rest rest_top schematic work} {
    variable root
    foreach path [list $rest $schematic] {
        set relative [file split [file normalize $path]]
        if {[lrange $relative 0 [expr {[llength [file split $root]] - 1}]] ne [file split $root]} {
            fail "$path is not inside the project, where signoff reads its paths"
        }
    }
    set strip [expr {[string length $root] + 1}]
    set config [file join $work $rest_top.toml]
    write_text $config [join [list \
        "# Scratch: the rest of [string range $rest_top 0 end-5] without its drawn inductors, for scripts/own_extraction.tcl" \
        {kind = "analog"} {kit = "ihp-sg13g2"} "" {[[cell]]} "name = \"$rest_top\"" \
        "layout = \"[string range [file normalize $rest] $strip end]\"" \
        "schematic = \"[string range [file normalize $schematic] $strip end]\"" {parasitics = "c"}] \n]\n
    set here [pwd]
    cd $root
    set status [catch {exec {*}[tool signoff] extract [string range [file normalize $config] $strip end] $rest_top 2>@1} said]
    cd $here
    write_text [file join $work signoff_extract.log] $said\n
    set netlist [file join $root build extracted $rest_top.spice]
    if {$status || ![file isfile $netlist]} {
        fail "signoff extract failed on the rest: [string trim $said]"
    }
    return $netlist
}

# Assembly

proc own_extraction::format_size {value} {
    if {![string is double -strict $value] || $value <= 0} {
        fail "size $value is no positive number"
    }
    return [format %g $value]
}

proc own_extraction::part_line {call sizes ground} {
    lassign $call instance cell p n
    lassign [dict get $sizes $cell] w s d turns
    return "$instance $p $n $ground inductor2 w=[format_size $w]u s=[format_size $s]u d=[format_size $d]u\
        nr_r=[format_size $turns]"
}

# signoff's netlist of the rest, renamed to top, with a part line for each call
proc own_extraction::assemble {extracted rest_top top calls sizes ground} {
    set text [read_text $extracted]
    set found [subcircuits $text $extracted]
    if {![dict exists $found $rest_top]} {
        fail "$extracted holds no .subckt $rest_top"
    }
    set nets [dict create]
    foreach port [dict get $found $rest_top ports] {
        dict set nets $port 1
    }
    foreach line [dict get $found $rest_top lines] {
        if {[string index $line 0] ne "."} {
            foreach node [nodes_of $line] {
                dict set nets $node 1
            }
        }
    }
    if {![dict exists $nets $ground]} {
        fail "$extracted has no net $ground for the parts' ground plane"
    }
    set added {}
    foreach call $calls {
        lassign $call instance cell p n
        foreach pin {p n} net [list $p $n] {
            if {![dict exists $nets $net]} {
                fail "net $net under pin $pin of $instance ($cell) is not a net of $extracted"
            }
        }
        lappend added [part_line $call $sizes $ground]
    }

    set out [list "* $top: signoff's extraction of the rest and the drawn inductors as the kit's inductor2 (scripts/own_extraction.tcl)"]
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt" && [lindex $words 1] eq $rest_top} {
            set inside 1
            lappend out [join [lreplace $words 1 1 $top]]
        } elseif {$inside && $key eq ".ends"} {
            set inside 0
            lappend out {*}$added ".ends $top"
        } elseif {[string index [string trim $line] 0] ne "*"} {
            lappend out $line
        }
    }
    return [join $out \n]
}

# Model

# ngspice's inductor2: each part's model from the library, picked by the
# PCell sizes that the netlist gives it. A size that no part has divides by
# zero, which ngspice refuses.
proc own_extraction::model {library sizes} {
    set found [subcircuits [read_text $library] $library]
    set parts [lsort [dict keys $sizes]]
    set seen [dict create]
    foreach cell $parts {
        set key [join [lmap value [dict get $sizes $cell] {format_size $value}]]
        if {[dict exists $seen $key]} {
            fail "$cell and [dict get $seen $key] have the same sizes ($key), so inductor2 cannot tell them apart"
        }
        dict set seen $key $cell
    }

    set elements [dict create]
    set order {}
    foreach cell $parts {
        if {![string match bitra_* $cell]} {
            fail "part cell $cell is not named bitra_NAME"
        }
        set name bitra_part_[string range $cell 6 end]
        if {![dict exists $found $name]} {
            fail "$library holds no $name"
        }
        if {[string tolower [dict get $found $name ports]] ne {p n sub}} {
            fail "$name has the ports [dict get $found $name ports], not p n sub"
        }
        foreach line [dict get $found $name lines] {
            if {[string index $line 0] eq "."} {
                fail "$name holds '$line', which inductor2 cannot carry"
            }
            set words [regexp -all -inline {\S+} $line]
            set letter [string toupper [string index $line 0]]
            if {[llength $words] != 4 || $letter ni {L R C} || ![string is double -strict [lindex $words 3]]} {
                fail "$name: '$line' is not an L, R or C with a number"
            }
            lassign $words element a b value
            set element [string tolower $element]
            if {[dict exists $elements $element nodes] && [dict get $elements $element nodes] ne [list $a $b]} {
                fail "$element joins [dict get $elements $element nodes] in one part and $a $b in $name"
            }
            if {$element ni $order} {
                lappend order $element
            }
            dict set elements $element nodes [list $a $b]
            dict set elements $element values $cell $value
        }
    }

    set lines [list "* inductor2 for ngspice: the model of each drawn part, picked by its PCell sizes (scripts/own_extraction.tcl)"]
    set tests {}
    set number 0
    foreach cell $parts {
        incr number
        lassign [dict get $sizes $cell] w s d turns
        lappend lines "* $number bitra_part_[string range $cell 6 end]: w $w um, s $s um, d $d um, turns $turns"
        lappend tests [format "abs(w - %ge-6) < 1e-9 && abs(s - %ge-6) < 1e-9 && abs(d - %ge-6) < 1e-9 && nr_r == %g ? %d" \
            $w $s $d $turns $number]
    }
    lappend lines ".subckt inductor2 p n sub w=0 s=0 d=0 nr_r=0" ".param part = \{[join $tests { : }] : 0\}"
    foreach element $order {
        set choices {}
        set number 0
        foreach cell $parts {
            incr number
            if {[dict exists $elements $element values $cell]} {
                lappend choices "part == $number ? [dict get $elements $element values $cell]"
            } elseif {[string index $element 0] eq "c"} {
                lappend choices "part == $number ? 0"
            } else {
                fail "bitra_part_[string range $cell 6 end] has no $element, which another part has"
            }
        }
        lappend lines "$element [dict get $elements $element nodes] \{[join $choices { : }] : 1/0\}"
    }
    lappend lines ".ends inductor2"
    return [join $lines \n]
}

# Command

proc own_extraction::main {arguments} {
    variable root
    variable usage
    set options [dict create --ground vss]
    if {[llength $arguments] % 2} {
        fail $usage
    }
    foreach {key value} $arguments {
        if {$key ni {--gds --top --parts --schematic --out --work --ground --library --model}} {
            fail $usage
        }
        dict set options $key $value
    }
    foreach key {--gds --top --parts --schematic --out} {
        if {![dict exists $options $key]} {
            fail $usage
        }
    }
    if {[dict exists $options --library] != [dict exists $options --model]} {
        fail "--library and --model go together"
    }
    set top [dict get $options --top]
    set parts [dict get $options --parts]
    set work [file normalize [expr {[dict exists $options --work] ? [dict get $options --work]
        : [file join $root build own_extraction $top]}]]
    set rest_top ${top}_rest

    set layout [abstract [dict get $options --gds] $top $parts $work]
    set calls [connections [file join $work abstract.gds] $top $parts [dict get $layout places] $work]
    lassign [rest_schematic [dict get $options --schematic] $top $rest_top] text dropped
    set schematic [file join $work $rest_top.spice]
    write_text $schematic "* $top without its inductor2 instances, for signoff's extraction of the rest\n$text\n"
    set extracted [signoff_rest [file join $work rest.gds] $rest_top $schematic $work]
    set netlist [assemble $extracted $rest_top $top $calls [dict get $layout sizes] [dict get $options --ground]]
    write_text [dict get $options --out] $netlist\n
    foreach call $calls {
        puts "own_extraction: [lindex $call 0] ([lindex $call 1]) on [lindex $call 2] [lindex $call 3]"
    }
    puts "own_extraction: $dropped inductor2 instances left out of the rest's schematic, [llength $calls] parts written to [dict get $options --out]"
    if {[dict exists $options --model]} {
        write_text [dict get $options --model] [model [dict get $options --library] [dict get $layout sizes]]\n
        puts "own_extraction: inductor2 for [dict size [dict get $layout sizes]] parts written to [dict get $options --model]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {own_extraction::main $argv} problem]} {
        puts stderr "own_extraction: $problem"
        exit 1
    }
    exit 0
}
