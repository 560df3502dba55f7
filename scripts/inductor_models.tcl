#!/usr/bin/env tclsh
# Models of the drawn inductors, from their solves: the bench's and their own loss

package require Tcl 8.6

namespace eval models {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    lappend ::auto_path [file join $root lib]
    package require bitra::inductor 1.0
}

proc models::Fail {message} {
    return -code error -errorcode {BITRA MODELS} "inductor_models: $message"
}

# Path as the header names it: relative to the project where it lies inside
proc models::Shown {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# Solve files of a folder as a dict of part name to path, in the order of
# circuits/bitra.spice
proc models::solves {folder} {
    if {![file isdirectory $folder]} {
        Fail "[Shown $folder] is no folder of solves"
    }
    set known [dict keys $bitra::inductor::parts]
    set found [dict create]
    foreach path [glob -nocomplain -directory $folder *] {
        set name [file rootname [file tail $path]]
        if {[file extension $path] ne ".s2p"} {
            Fail "[Shown $path] is no .s2p solve"
        }
        if {$name ni $known} {
            Fail "[Shown $path] names no part (the parts are [join $known {, }])"
        }
        dict set found $name $path
    }
    if {![dict size $found]} {
        Fail "[Shown $folder] holds no solve, so there is no part to model"
    }
    set ordered [dict create]
    foreach name $known {
        if {[dict exists $found $name]} {
            dict set ordered $name [dict get $found $name]
        }
    }
    return $ordered
}

# Figures, fit and both models of each part: a dict of name to path,
# figures (the solve's at 40 GHz, with the fit's Cx), fit, fit_worst, and
# for each of bench and own the model, its worst error and q, or the reason
# why it has none
proc models::parts {folder} {
    set parts [dict create]
    dict for {name path} [solves $folder] {
        if {[catch {
            set solve [bitra::inductor::read_solve $path]
            set freqs [dict get $solve freqs]
            set ys [bitra::inductor::admittances $solve]
            set figures [bitra::inductor::solve_figures $freqs $ys]
        } message]} {
            Fail "$name: $message"
        }

        # A part whose series branch turns capacitive below its
        # self-resonance gets no model and stays lumped
        try {
            set fit [bitra::inductor::band_fit $freqs $ys]
            set fit_worst [bitra::inductor::worst [bitra::inductor::fit_errors $freqs $ys $fit]]
        } trap {BITRA INDUCTOR SERIES_TURN} message {
            set reason [regsub {^inductor: } $message ""]
            dict set parts $name [dict create path $path figures $figures \
                bench [dict create reason $reason] own [dict create reason $reason]]
            continue
        } on error message {
            Fail "$name: $message"
        }
        dict set figures cx [dict get $fit cx]
        set part [dict create path $path figures $figures fit $fit fit_worst $fit_worst]
        foreach kind {bench own} {
            if {[catch {
                if {$kind eq "bench"} {
                    set model [bitra::inductor::bench_model $fit]
                } else {
                    set model [bitra::inductor::own_model $freqs $ys $fit]
                }
            } message]} {
                dict set part $kind [dict create reason [regsub {^inductor: } $message ""]]
                continue
            }
            dict set part $kind [dict create model $model q [bitra::inductor::model_q $model $bitra::inductor::band_hz] \
                worst [bitra::inductor::worst [bitra::inductor::model_errors $freqs $ys $model]]]
        }
        dict set parts $name $part
    }
    return $parts
}

# Messages for stderr: parts below the specification's Q and parts with no model
proc models::warnings {parts} {
    set lines {}
    dict for {name part} $parts {
        if {[dict get $part figures q] < $bitra::inductor::q_spec} {
            lappend lines [format "inductor_models: %s has Q %.1f at 40 GHz, below %g" $name [dict get $part figures q] $bitra::inductor::q_spec]
        }
        foreach kind {bench own} title {"bench model" "own-loss model"} {
            set entry [dict get $part $kind]
            if {[dict exists $entry reason]} {
                lappend lines "inductor_models: $name has no $title: [dict get $entry reason]"
                continue
            }
            foreach note [dict get $entry model notes] {
                lappend lines "inductor_models: $name: $note"
            }
        }
    }
    return $lines
}

proc models::Percent {worst} {
    lassign $worst error hertz
    format "%.2f %% at %g GHz" [expr {$error * 100}] [expr {$hertz / 1e9}]
}

# The fit's lines of a part's comment
proc models::FitLines {fit worst} {
    set lines [list [format "* fit over %d points from %g to %g GHz: L %.2f pH, Cp %.2f fF, Cn %.2f fF, Cx %.2f fF, worst error from 1 to 110 GHz %s" \
        [dict get $fit points] [expr {[dict get $fit low] / 1e9}] [expr {[dict get $fit high] / 1e9}] \
        [expr {[dict get $fit l] * 1e12}] [expr {[dict get $fit cp] * 1e15}] [expr {[dict get $fit cn] * 1e15}] \
        [expr {[dict get $fit cx] * 1e15}] [Percent $worst]]]
    if {[dict get $fit cx_fit] < 0} {
        lappend lines [format "* the fit gave Cx %.2f fF, the track's own spread capacitance, so no C is placed across the pins" \
            [expr {[dict get $fit cx_fit] * 1e15}]]
    }
    return $lines
}

proc models::Comment {name part kind} {
    set figures [dict get $part figures]
    set entry [dict get $part $kind]
    set lines [list [format "* %s (%s): the solve's L_eff %.2f pH, Q %.2f, Cp %.2f fF and Cn %.2f fF at 40 GHz, self-resonance %s" \
        $name [Shown [dict get $part path]] [expr {[dict get $figures l_eff] * 1e12}] [dict get $figures q] \
        [expr {[dict get $figures cp] * 1e15}] [expr {[dict get $figures cn] * 1e15}] [bitra::inductor::srf_text $figures]]]
    if {[dict exists $part fit]} {
        lappend lines {*}[FitLines [dict get $part fit] [dict get $part fit_worst]]
    }
    if {[dict exists $entry reason]} {
        lappend lines "* no model: [dict get $entry reason]. The part keeps its lumped bitra_ind."
        return [join $lines \n]
    }
    set model [dict get $entry model]
    if {$kind eq "bench"} {
        lappend lines [format "* R %.3f ohm gives Q %.2f at 40 GHz" [dict get $model r] [dict get $entry q]]
        if {[dict get $figures q] < $bitra::inductor::q_spec} {
            lappend lines [format "* the solve's Q %.1f is below the specification's %g, and the model keeps the specification's loss" \
                [dict get $figures q] $bitra::inductor::q_spec]
        }
    } else {
        lappend lines [format "* R %.3f ohm, %.2f ohm under p and %.2f ohm under n give Q %.2f at 40 GHz against the solve's %.2f, and the model's worst error is %s" \
            [dict get $model r] [dict get $model rp] [dict get $model rn] [dict get $entry q] [dict get $figures q] [Percent [dict get $entry worst]]]
        foreach note [dict get $model notes] {
            lappend lines "* $note"
        }
    }
    join [list {*}$lines [bitra::inductor::model_text $name $model]] \n
}

# Text of the bench file (kind bench) or of the own-loss file (kind own)
proc models::text {folder parts kind} {
    set first "* Generated by scripts/inductor_models.tcl from [Shown $folder]; do not edit"
    if {$kind eq "bench"} {
        set lines [list $first \
            "* Bench models of the drawn inductors with the specification's loss. L, Cp, Cn and Cx come from a" \
            "* least-squares fit over every solve point from 1 to 110 GHz below the part's self-resonance, which" \
            "* a pi cannot follow past, and the series R is set so that the model's Q at 40 GHz with n grounded," \
            "* Im(1/Y11) / Re(1/Y11), is exactly 15. The worst error is stated over the whole of 1 to 110 GHz. A" \
            "* part that no R brings to 15 has no model here and keeps its lumped bitra_ind."]
    } else {
        set lines [list $first \
            "* Models of the drawn inductors with their own solved loss. L, Cp, Cn and Cx are those of the" \
            "* bench models, fitted from 1 to 110 GHz below the self-resonance. The series R is the solve's series resistance at 40 GHz," \
            "* Re(1/(-Y12 - jwCx)), and the resistor under each pin capacitor gives the solve's Re(Y11 + Y12) or" \
            "* Re(Y22 + Y12) at 40 GHz. Q is taken at 40 GHz with n grounded."]
    }
    lappend lines \
        "* The error at a solve point is the largest |Y_model - Y_solve| of the four entries over the largest" \
        "* |Y_solve| there. The fit's error is taken with the solve's own resistances at that point," \
        "* Re(1/(-Y12 - jwCx)) in series with L and Re(1/(Y11 + Y12)) and Re(1/(Y22 + Y12)) under the pin" \
        "* capacitors, so that it judges L and the capacitances alone."
    if {$kind eq "own"} {
        lappend lines "* The model's own error is taken with its own loss, which is the solve's at 40 GHz only."
    }
    lappend lines \
        "* sub is the ground plane and substrate under the part. The L keeps bitra_ind's name lind, because the" \
        "* search bench reads the stage currents from it." ""
    dict for {name part} $parts {
        lappend lines [Comment $name $part $kind] ""
    }
    join $lines \n
}

proc models::main {arguments} {
    variable root
    set folder [file join $root circuits inductor_solves]
    set out [file join $root circuits inductor_parts.spice]
    set own ""
    if {[llength $arguments] % 2} {
        Fail "usage: inductor_models.tcl ?--solves DIR? ?--out FILE? ?--own FILE?"
    }
    foreach {option value} $arguments {
        switch -- $option {
            --solves {set folder [file normalize $value]}
            --out {set out [file normalize $value]}
            --own {set own [file normalize $value]}
            default {Fail "unknown option $option (--solves DIR, --out FILE, --own FILE)"}
        }
    }
    # The own-loss file lies beside the bench file unless it is named
    if {$own eq ""} {
        set own [file rootname $out]_own.spice
    }
    set parts [parts $folder]
    foreach line [warnings $parts] {
        puts stderr $line
    }

    # Both written whole or not at all
    set written {}
    foreach path [list $out $own] kind {bench own} {
        file mkdir [file dirname $path]
        set channel [open $path.new w]
        puts -nonewline $channel [text $folder $parts $kind]
        close $channel
        set names [dict keys [dict filter $parts script {name part} {dict exists $part $kind model}]]
        lappend written "[Shown $path]: [join $names {, }]"
    }
    file rename -force $out.new $out
    file rename -force $own.new $own
    puts [join $written \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {models::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
