# Tests of the drawn inductors' solves, models and what-if runs

package require tcltest 2.5
namespace eval ::bitra_inductor_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases inductors]
    variable scratch [file join $root build tests inductor]
    lappend ::auto_path [file join $root lib]
    package require bitra::inductor 1.0
    package require bitra::whatif 1.0
    package require bitra::network 1.0
    set argv0_saved $::argv0
    set ::argv0 inductor.test
    source [file join $root scripts inductor_models.tcl]
    source [file join $root scripts inductor_coupling.tcl]
    source [file join $root scripts inductor_parts.tcl]
    set ::argv0 $argv0_saved

    proc case {name} {
        variable cases
        file join $cases $name
    }

    proc figures_of {path} {
        set solve [bitra::inductor::read_solve $path]
        bitra::inductor::solve_figures [dict get $solve freqs] [bitra::inductor::admittances $solve]
    }

    proc shown {figures} {
        list [format %.2f [expr {[dict get $figures l_eff] * 1e12}]] \
            [format %.3f [expr {[dict get $figures cp] * 1e15}]] [format %.3f [expr {[dict get $figures cn] * 1e15}]]
    }

    # A solve's frequencies and admittances
    proc loaded {path} {
        set solve [bitra::inductor::read_solve $path]
        list [dict get $solve freqs] [bitra::inductor::admittances $solve]
    }

    proc fit_of {path} {
        bitra::inductor::band_fit {*}[loaded $path]
    }

    proc own_of {path} {
        lassign [loaded $path] freqs ys
        bitra::inductor::own_model $freqs $ys [bitra::inductor::band_fit $freqs $ys]
    }

    # Worst error over the band of a fit (fit_errors) or a model
    # (model_errors) against a solve
    proc worst_of {errors path model} {
        lassign [loaded $path] freqs ys
        bitra::inductor::worst [bitra::inductor::$errors $freqs $ys $model]
    }

    # The test networks are of the models' own form, so a model holds its
    # solve to what the fit leaves: the series resistance's share in L_eff,
    # which 1/L_eff = 1/L - w^2 Cx leaves out (below 1e-4), and the pins'
    # conductance, which rises as f^2 and is interpolated linearly between 38
    # and 42 GHz (0.25 % in the pin resistors, 1.2e-3 in the model). The
    # nearest factor of 2, Cx doubled, misses by 6.5 %.
    variable hold 0.01

    proc holds {errors path model} {
        variable hold
        expr {[lindex [worst_of $errors $path $model] 0] < $hold}
    }

    proc run_models {args} {
        variable root
        exec [info nameofexecutable] [file join $root scripts inductor_models.tcl] {*}$args 2>@1
    }

    # Series Z between the ports: S11 = Z / (Z + 2 Z0), S21 = 2 Z0 / (Z + 2 Z0)
    proc series_s {z} {
        set sum [bitra::network::add $z {100.0 0.0}]
        set s11 [bitra::network::div $z $sum]
        set s21 [bitra::network::div {100.0 0.0} $sum]
        list $s11 $s21 $s21 $s11
    }

    # Part table
    proc table_of {text} {
        variable scratch
        file mkdir $scratch
        set path [file join $scratch parts.txt]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        bitra::inductor::read_table $path
    }

    test inductor-table-1 {the part table's rows in order, a strip with no s and no turns} -body {
        set table [table_of "# part instance nodes target kind w s d turns lead\nlb xlb in_m b1 240 pcell 8 2.1 104.5 1 45\nle xle e1 e1_dc 30 strip 8 - 58 - 0\n"]
        list [dict keys $table] [dict get $table lb nodes] [dict get $table lb lead] [dict get $table lb line] \
            [dict get $table le s] [dict get $table le turns] [dict get $table le d]
    } -cleanup {
        file delete -force $scratch
    } -result {{lb le} {in_m b1} 45 2 0 0 58}

    test inductor-table-2 {a short row, an unknown kind, a word for a number, a part twice or no part fails} -body {
        set row "lb xlb in_m b1 240 pcell 8 2.1 104.5 1 45"
        lmap text [list "lb xlb in_m b1 240 pcell 8 2.1 104.5 1" [string map {pcell spiral} $row] \
                [string map {104.5 wide} $row] "$row\n$row" "# nothing\n"] {
            catch {table_of $text} message
            regsub {^inductor: \S+ } $message ""
        }
    } -cleanup {
        file delete -force $scratch
    } -result {{line 1: expected 11 columns, found 10} {line 1: kind spiral is neither pcell nor strip} {line 1: d "wide" is not a number} {line 2: part lb listed twice} {lists no part}}

    # Reading

    test inductor-read-1 {a solve's frequencies in Hz and its four S values a point} -body {
        set solve [bitra::inductor::read_solve [case part.s2p]]
        list [llength [dict get $solve freqs]] [lindex [dict get $solve freqs] 0] [lindex [dict get $solve freqs] end] \
            [llength [lindex [dict get $solve s] 0]]
    } -result {27 1000000000.0 300000000000.0 4}

    test inductor-read-2 {a missing solve fails} -body {
        bitra::inductor::read_solve [case none.s2p]
    } -returnCodes error -match glob -result {inductor: *none.s2p is not readable}

    test inductor-read-3 {a wrong option line fails} -body {
        bitra::inductor::read_solve [case bad_option.s2p]
    } -returnCodes error -match glob -result {*bad_option.s2p line 4: option line "# GHz S MA R 50", not "# GHz S RI R 50"}

    test inductor-read-4 {a solve with no option line fails} -body {
        bitra::inductor::read_solve [case no_option.s2p]
    } -returnCodes error -match glob -result {*no_option.s2p line 4: data before the option line}

    test inductor-read-5 {a short row fails} -body {
        bitra::inductor::read_solve [case short_row.s2p]
    } -returnCodes error -match glob -result {*short_row.s2p line 10: 8 fields, not 9}

    test inductor-read-6 {text in a number fails} -body {
        bitra::inductor::read_solve [case text_number.s2p]
    } -returnCodes error -match glob -result {*text_number.s2p line 12: "0.98x" is not a number}

    test inductor-read-7 {frequencies that do not rise fail} -body {
        bitra::inductor::read_solve [case descending.s2p]
    } -returnCodes error -match glob -result {*descending.s2p line 15: frequency 42.0 GHz does not rise}

    # S to Y

    test inductor-y-1 {a series 50 ohm gives Y11 = -Y12 = 20 mS} -body {
        lassign [bitra::inductor::y_from_s {*}[series_s {50.0 0.0}]] y11 y12 y21 y22
        lmap value [list $y11 $y12 $y22] {format "%.6f %.6f" {*}$value}
    } -result {{0.020000 0.000000} {-0.020000 0.000000} {0.020000 0.000000}}

    test inductor-y-2 {a series 1 pF at 1 GHz gives Y12 = -jwC, not +jwC} -body {
        set w [expr {2 * $bitra::inductor::pi * 1e9}]
        lassign [bitra::inductor::y_from_s {*}[series_s [list 0.0 [expr {-1.0 / ($w * 1e-12)}]]]] y11 y12
        list [format %.4f [expr {[lindex $y12 1] / $w * 1e12}]] [format %.4f [expr {[lindex $y11 1] / $w * 1e12}]]
    } -result {-1.0000 1.0000}

    # Figures of known networks

    test inductor-figure-1 {L_eff and the pin capacitances of a known part at 40 GHz} -body {
        # L_eff = Im(1 / (1/(R + jwL) + jwCx)) / w and Cp = C / (1 + (w Rsub C)^2) at 40 GHz
        shown [figures_of [case part.s2p]]
    } -result {241.82 4.922 3.960}

    test inductor-figure-2 {the part turned round swaps Cp and Cn and keeps L_eff} -body {
        shown [figures_of [case swapped.s2p]]
    } -result {241.82 3.960 4.922}

    test inductor-figure-3 {a bare R and L has its own Q and no self-resonance in the sweep} -body {
        set figures [figures_of [case bare.s2p]]
        list [format %.3f [dict get $figures q]] [bitra::inductor::srf_text $figures]
    } -result {12.000 {above 300 GHz}}

    test inductor-figure-4 {the self-resonance with port 2 grounded is 1 / (2 pi sqrt(L (Cp + Cx)))} -body {
        set figures [figures_of [case resonant.s2p]]
        set expected [expr {1.0 / (2 * $bitra::inductor::pi * sqrt(240e-12 * 22e-15))}]
        list [format %.1f [expr {$expected / 1e9}]] [expr {abs([dict get $figures srf] / $expected - 1) < 0.005}]
    } -result {69.3 1}

    test inductor-figure-7 {a sweep that misses 40 GHz fails} -body {
        figures_of [case narrow.s2p]
    } -returnCodes error -match glob -result {*40.0 GHz lies outside the solve's 45.0 to 100.0 GHz}

    # Fit over the band

    test inductor-fit-1 {the fit over 1 to 110 GHz gives a known part's L, Cp, Cn and Cx, and the part turned round} -body {
        lmap name {part swapped} {
            set fit [fit_of [case $name.s2p]]
            list [format %.2f [expr {[dict get $fit l] * 1e12}]] [format %.3f [expr {[dict get $fit cp] * 1e15}]] \
                [format %.3f [expr {[dict get $fit cn] * 1e15}]] [format %.3f [expr {[dict get $fit cx] * 1e15}]] \
                [dict get $fit points] [expr {[dict get $fit low] / 1e9}] [expr {[dict get $fit high] / 1e9}]
        }
    } -result {{239.99 5.000 4.000 0.500 20 1.0 110.0} {239.99 4.000 5.000 0.500 20 1.0 110.0}}

    test inductor-fit-7 {a part resonant inside the band is fitted below its self-resonance, and its error still runs to 110 GHz} -body {
        lassign [loaded [case resonant.s2p]] freqs ys
        set fit [bitra::inductor::band_fit $freqs $ys]
        set errors [bitra::inductor::fit_errors $freqs $ys $fit]
        list [dict get $fit points] [expr {[dict get $fit high] / 1e9}] [format %.2f [expr {[dict get $fit l] * 1e12}]] \
            [format %.2f [expr {[dict get $fit cp] * 1e15}]] [format %.2f [expr {[dict get $fit cx] * 1e15}]] \
            [expr {[lindex $errors end 0] / 1e9}]
    } -result {11 68.0 240.00 20.00 2.00 100.0}

    test inductor-fit-2 {a Cx fitted below zero places none, and L is fitted alone} -body {
        set fit [fit_of [case cx_negative.s2p]]
        list [format %.2f [expr {[dict get $fit cx_fit] * 1e15}]] [dict get $fit cx] [expr {[dict get $fit l] < 240e-12}]
    } -result {-3.00 0.0 1}

    test inductor-fit-8 {two points below the self-resonance are too few for the fit} -body {
        fit_of [case few_below.s2p]
    } -returnCodes error -result {inductor: 2 solve points in the fit's band below the self-resonance, and the fit needs 3}

    test inductor-fit-3 {a solve that does not cover 1 to 110 GHz fails} -body {
        lmap name {narrow short_band} {
            list [catch {fit_of [case $name.s2p]} message] $message
        }
    } -result {{1 {inductor: the solve runs from 45 to 100 GHz and does not cover the fit's band of 1 to 110 GHz}} {1 {inductor: the solve runs from 1 to 100 GHz and does not cover the fit's band of 1 to 110 GHz}}}

    test inductor-fit-4 {a pin with no capacitance fails the fit} -body {
        fit_of [case bare.s2p]
    } -returnCodes error -result {inductor: the fit gives pin p no capacitance}

    test inductor-fit-5 {the worst error is found wherever it lies, in both orders} -body {
        list [bitra::inductor::worst {{1e9 0.30} {2e9 0.10} {3e9 0.20}}] [bitra::inductor::worst {{1e9 0.20} {2e9 0.10} {3e9 0.30}}] \
            [bitra::inductor::worst {{1e9 0.10} {2e9 0.30} {3e9 0.20}}] [catch {bitra::inductor::worst {}}]
    } -result {{0.30 1e9} {0.30 3e9} {0.30 2e9} 1}

    test inductor-fit-6 {the error of a fit with Cp doubled is |dY11| over the largest |Y|, worst at 110 GHz} -body {
        # The part's own network at 110 GHz, worked here from its elements
        set w [expr {2 * $bitra::inductor::pi * 110e9}]
        set series [bitra::network::add [bitra::network::inductor 240e-12 $w [expr {2 * $bitra::inductor::pi * 40e9 * 240e-12 / 12}]] \
            [bitra::network::capacitor 0.5e-15 $w]]
        set pins [lmap c {5e-15 4e-15 10e-15} {bitra::network::series [bitra::network::capacitor $c $w] {0.01 0.0}}]
        set y11 [bitra::network::add [lindex $pins 0] $series]
        set y22 [bitra::network::add [lindex $pins 1] $series]
        set largest [tcl::mathfunc::max {*}[lmap y [list $y11 $series $y22] {bitra::network::magnitude $y}]]
        set expected [expr {[bitra::network::magnitude [bitra::network::sub [lindex $pins 2] [lindex $pins 0]]] / $largest}]
        set fit [fit_of [case part.s2p]]
        dict set fit cp [expr {2 * [dict get $fit cp]}]
        lassign [worst_of fit_errors [case part.s2p] $fit] error hertz
        list [format %.4f $expected] [expr {abs($error / $expected - 1) < 1e-3}] [expr {$hertz / 1e9}]
    } -result {0.4730 1 110.0}

    # Bench model

    test inductor-bench-1 {R for Q 15: wL / 15 with no capacitance, and 15 where wL / 15 gives Ld2's 10.2} -body {
        set w [expr {2 * $bitra::inductor::pi * 40e9}]
        set bare [bitra::inductor::bench_model {l 240e-12 cp 0.0 cn 0.0 cx 0.0}]
        # 277.3 pH with 18.1 fF a pin, as Ld2 was solved over the open window
        set ld2 [bitra::inductor::bench_model {l 277.3e-12 cp 18.1e-15 cn 18.1e-15 cx 0.0}]
        set plain [dict replace $ld2 r [expr {$w * 277.3e-12 / 15}]]
        list [format %.6f [expr {[dict get $bare r] / ($w * 240e-12 / 15)}]] [format %.2f [bitra::inductor::model_q $plain 40e9]] \
            [format %.6f [bitra::inductor::model_q $ld2 40e9]] [format %.3f [dict get $ld2 r]]
    } -result {1.000000 10.22 15.000000 3.170}

    test inductor-bench-2 {Cx across the pins counts with Cp, and Cn does not} -body {
        set with_cx [bitra::inductor::bench_model {l 240e-12 cp 4e-15 cn 4e-15 cx 2e-15}]
        set with_cp [bitra::inductor::bench_model {l 240e-12 cp 6e-15 cn 4e-15 cx 0.0}]
        set with_cn [bitra::inductor::bench_model {l 240e-12 cp 6e-15 cn 20e-15 cx 0.0}]
        list [format %.6f [expr {[dict get $with_cx r] / [dict get $with_cp r]}]] [format %.6f [expr {[dict get $with_cn r] / [dict get $with_cp r]}]] \
            [format %.6f [bitra::inductor::model_q $with_cx 40e9]] [format %.6f [bitra::inductor::model_q $with_cn 40e9]]
    } -result {1.000000 1.000000 15.000000 15.000000}

    test inductor-bench-3 {a part past its self-resonance at 40 GHz gets no bench model} -body {
        bitra::inductor::bench_model [fit_of [case past_resonance.s2p]]
    } -returnCodes error -result {inductor: L 500.00 pH with Cp + Cx 40.00 fF is at or past its self-resonance at 40 GHz (w^2 L C = 1.263), so no R gives Q 15}

    # Own-loss model

    test inductor-own-1 {the own model carries the network's series R and the resistor under each pin} -body {
        set model [own_of [case part.s2p]]
        # 2 pi 40 GHz 240 pH / 12, and 100 ohm under each pin
        list [format %.3f [dict get $model r]] [expr {abs([dict get $model rp] / 100 - 1) < 0.005}] \
            [expr {abs([dict get $model rn] / 100 - 1) < 0.005}] [dict get $model notes]
    } -result {5.027 1 1 {}}

    test inductor-own-2 {the own model's Q at 40 GHz is the solve's within 0.5 %, and not without its pin resistors} -body {
        # The solve's Q is interpolated linearly from 38 and 42 GHz, where
        # the part's Q rises about as f: 0.25 % at most. Without the pin
        # resistors the part's Q rises by about 11 %.
        lmap name {part solves/l1} {
            set model [own_of [case $name.s2p]]
            set solved [dict get [figures_of [case $name.s2p]] q]
            set bare [dict replace $model rp 0.0 rn 0.0]
            list [expr {abs([bitra::inductor::model_q $model 40e9] / $solved - 1) < 0.005}] \
                [expr {abs([bitra::inductor::model_q $bare 40e9] / $solved - 1) < 0.005}]
        }
    } -result {{1 0} {1 0}}

    test inductor-own-3 {a pin of negative conductance gets no resistor, and a note says so} -body {
        set model [own_of [case negative_pins.s2p]]
        list [dict get $model rp] [dict get $model rn] [llength [dict get $model notes]] [lindex [dict get $model notes] 1]
    } -match glob -result {0.0 0.0 2 {Re(Y22 + Y12) is -* S at 40 GHz, so pin n has no resistor}}

    test inductor-own-4 {a pin that loses more than a resistor under its capacitor can give fails} -body {
        lassign [loaded [case part.s2p]] freqs ys
        set fit [bitra::inductor::band_fit $freqs $ys]
        dict set fit cp [expr {[dict get $fit cp] / 10}]
        bitra::inductor::own_model $freqs $ys $fit
    } -returnCodes error -match glob -result {inductor: pin p loses * S at 40 GHz, more than a resistor under its 0.50 fF can give*}

    # Models against their solves

    test inductor-hold-1 {both models of a part hold it from 1 to 110 GHz} -body {
        lmap name {part swapped solves/lb solves/l1} {
            set fit [fit_of [case $name.s2p]]
            list [holds fit_errors [case $name.s2p] [bitra::inductor::bench_model $fit]] [holds model_errors [case $name.s2p] [own_of [case $name.s2p]]]
        }
    } -result {{1 1} {1 1} {1 1} {1 1}}

    test inductor-hold-2 {L or a capacitance doubled misses both models of the part, and each holds its own} -body {
        set bench [bitra::inductor::bench_model [fit_of [case part.s2p]]]
        set own [own_of [case part.s2p]]
        lmap name {l_doubled cp_doubled cn_doubled cx_doubled swapped} {
            set path [case $name.s2p]
            list $name [holds fit_errors $path $bench] [holds model_errors $path $own] \
                [holds fit_errors $path [bitra::inductor::bench_model [fit_of $path]]] [holds model_errors $path [own_of $path]]
        }
    } -result {{l_doubled 0 0 1 1} {cp_doubled 0 0 1 1} {cn_doubled 0 0 1 1} {cx_doubled 0 0 1 1} {swapped 0 0 1 1}}

    # The generator

    test inductor-models-1 {the generator writes both files, each part held to its solve, and Lsh past its self-resonance keeps its bitra_ind} -setup {
        file delete -force $scratch
    } -body {
        set out [file join $scratch parts.spice]
        set own [file join $scratch parts_own.spice]
        set printed [run_models --solves [case solves] --out $out]
        set bench [bitra::inductor::read_models $out]
        set owned [bitra::inductor::read_models $own]
        set result {}
        foreach path [list $out $own] {
            lappend result [lindex [split [bitra::whatif::Read $path] \n] 0]
        }
        lappend result [dict keys $bench] [dict keys $owned]
        foreach name [dict keys $bench] {
            # Seven digits in the file hold Q to a few parts in a million
            lappend result [expr {abs([bitra::inductor::model_q [dict get $bench $name] 40e9] - 15) < 1e-5}] \
                [holds fit_errors [case solves/$name.s2p] [dict get $bench $name]] [holds model_errors [case solves/$name.s2p] [dict get $owned $name]]
        }
        lappend result [regexp {\* no model: L 500.00 pH with Cp \+ Cx 40.00 fF is at or past its self-resonance at 40 GHz[^\n]*keeps its lumped bitra_ind} [bitra::whatif::Read $out]] \
            [string match "*inductor_models: lsh has no bench model: L 500.00 pH*" $printed] \
            [regexp {\* fit over 20 points from 1 to 110 GHz: L 101.48 pH, Cp 5.00 fF, Cn 5.00 fF, Cx 1.50 fF, worst error from 1 to 110 GHz 0.0. % at 110 GHz} [bitra::whatif::Read $out]] \
            [regexp {\* R 1.822 ohm, 80.[0-9]+ ohm under p and 80.[0-9]+ ohm under n give Q 12.8. at 40 GHz against the solve's 12.83, and the model's worst error is 0.0. % at 110 GHz} [bitra::whatif::Read $own]]
    } -cleanup {
        file delete -force $scratch
    } -result {{* Generated by scripts/inductor_models.tcl from tests/cases/inductors/solves; do not edit} {* Generated by scripts/inductor_models.tcl from tests/cases/inductors/solves; do not edit} {lb l1} {lb lsh l1} 1 1 1 1 1 1 1 1 1 1}

    # Q of each part of a model file at 40 GHz, n grounded, in ngspice
    proc spice_q {path names} {
        variable scratch
        set lines [list "* Q of each part at 40 GHz with n grounded" ".include $path"]
        foreach name $names {
            lappend lines "x$name p_$name 0 0 bitra_part_$name" "i$name 0 p_$name dc 0 ac 1"
        }
        lappend lines .control "ac lin 1 40e9 40e9"
        foreach name $names {
            lappend lines "let q_$name = imag(v(p_$name)) / real(v(p_$name))" "print q_$name"
        }
        lappend lines .endc .end
        set deck [file join $scratch q.cir]
        bitra::whatif::Write $deck [join $lines \n]\n
        set output [exec ngspice -b $deck 2>@1]
        lmap name $names {
            if {![regexp -line "^q_$name = (\\S+)\$" $output -> q]} {
                error "ngspice printed no Q for $name: $output"
            }
            set q
        }
    }

    test inductor-models-spice {in ngspice the bench models have Q 15 at 40 GHz and the own models the Q they state} -setup {
        file delete -force $scratch
    } -body {
        set out [file join $scratch parts.spice]
        set own [file join $scratch parts_own.spice]
        run_models --solves [case solves] --out $out
        set bench [lmap q [spice_q $out {lb l1}] {expr {abs($q - 15) < 1e-5}}]
        set owned [bitra::inductor::read_models $own]
        set stated [lmap name {lb lsh l1} {bitra::inductor::model_q [dict get $owned $name] 40e9}]
        list $bench [lmap q [spice_q $own {lb lsh l1}] want $stated {expr {abs($q / $want - 1) < 1e-6}}]
    } -cleanup {
        file delete -force $scratch
    } -result {{1 1} {1 1 1}}

    test inductor-models-2 {an empty or missing folder, or a part of no known name, fails and writes nothing} -setup {
        file delete -force $scratch
        file mkdir [file join $scratch empty]
    } -body {
        set out [file join $scratch parts.spice]
        list [catch {run_models --solves [file join $scratch empty] --out $out} first] [string match {*holds no solve, so there is no part to model*} $first] \
            [catch {run_models --solves [file join $scratch none] --out $out} second] [string match {*is no folder of solves*} $second] \
            [catch {run_models --solves [case odd_name] --out $out} third] [string match {*lx.s2p names no part*} $third] \
            [file exists $out] [file exists [file join $scratch parts_own.spice]]
    } -cleanup {
        file delete -force $scratch
    } -result {1 1 1 1 1 1 0 0}

    test inductor-models-6 {a part whose series branch turns capacitive below its self-resonance gets no model in either file} -setup {
        file delete -force $scratch
    } -body {
        set out [file join $scratch parts.spice]
        set own [file join $scratch parts_own.spice]
        set printed [run_models --solves [case series_turn] --out $out --own $own]
        set result [list [dict keys [bitra::inductor::read_models $out]] [dict keys [bitra::inductor::read_models $own]]]
        foreach path [list $out $own] {
            lappend result [regexp {\* no model: its series branch turns capacitive at 55 GHz, below its self-resonance, so no pi holds it\. The part keeps its lumped bitra_ind\.} \
                [bitra::whatif::Read $path]]
        }
        lappend result [string match "*lb has no bench model: its series branch turns capacitive at 55 GHz*" $printed] \
            [string match "*lb has no own-loss model: its series branch turns capacitive at 55 GHz*" $printed]
    } -cleanup {
        file delete -force $scratch
    } -result {{} {} 1 1 1 1}

    test inductor-models-3 {a garbled solve or one short of the band among good ones fails both files} -setup {
        file delete -force $scratch
        file mkdir [file join $scratch garbled] [file join $scratch short]
        foreach folder {garbled short} {
            file copy [case solves/lb.s2p] [file join $scratch $folder lb.s2p]
        }
        file copy [case text_number.s2p] [file join $scratch garbled l2.s2p]
        file copy [case short_band.s2p] [file join $scratch short l2.s2p]
    } -body {
        set out [file join $scratch parts.spice]
        list [catch {run_models --solves [file join $scratch garbled] --out $out} message] \
            [string match {*l2: inductor: *"0.98x" is not a number*} $message] \
            [catch {run_models --solves [file join $scratch short] --out $out} message] \
            [string match {*l2: inductor: the solve runs from 1 to 100 GHz*} $message] \
            [file exists $out] [file exists [file join $scratch parts_own.spice]]
    } -cleanup {
        file delete -force $scratch
    } -result {1 1 1 1 0 0}

    test inductor-models-4 {a model file read back: a missing file, a stray element or a pin resistor alone fails} -setup {
        file delete -force $scratch
        file mkdir $scratch
        bitra::whatif::Write [file join $scratch stray.spice] ".subckt bitra_part_lb p n sub\nlind p mid 1e-12\nrloss mid n 1\ncstray p n 1e-15\n.ends bitra_part_lb\n"
        bitra::whatif::Write [file join $scratch alone.spice] ".subckt bitra_part_lb p n sub\nlind p mid 1e-12\nrloss mid n 1\ncpin_p p sub 1e-15\nrsub_p sub_p sub 10\n.ends bitra_part_lb\n"
    } -body {
        list [catch {bitra::inductor::read_models [file join $scratch none.spice]}] \
            [catch {bitra::inductor::read_models [file join $scratch stray.spice]} message] $message \
            [catch {bitra::inductor::read_models [file join $scratch alone.spice]} message] $message
    } -cleanup {
        file delete -force $scratch
    } -match glob -result {1 1 {*line 4: unknown element cstray p n} 1 {*line 6: bitra_part_lb has cpin_p or rsub_p on sub_p alone}}

    test inductor-models-5 {make inductor-parts writes the own-loss models into its copy} -setup {
        file delete -force $scratch
        file mkdir [file join $scratch tree circuits]
    } -body {
        set found [parts::Models [file join $scratch tree] [case solves]]
        set path [file join $scratch tree circuits inductor_parts_own.spice]
        set models [bitra::inductor::read_models $path]
        list [dict keys $found] [dict keys $models] [string match "*Models of the drawn inductors with their own solved loss*" [bitra::whatif::Read $path]] \
            [format %.4f [dict get $models l1 r]] [expr {[dict get $models l1 rp] > 0}]
    } -cleanup {
        file delete -force $scratch
    } -result {{lb lsh l1} {lb lsh l1} 1 1.8218 1}

    # The committed models are those of circuits/inductor_solves
    test inductor-models-current {circuits/inductor_parts.spice and inductor_parts_own.spice are the generator's output from circuits/inductor_solves} -setup {
        file delete -force $scratch
    } -body {
        run_models --out [file join $scratch inductor_parts.spice]
        lmap name {inductor_parts.spice inductor_parts_own.spice} {
            string equal [bitra::whatif::Read [file join $scratch $name]] [bitra::whatif::Read [file join $root circuits $name]]
        }
    } -cleanup {
        file delete -force $scratch
    } -result {1 1}

    # Netlist patches

    test inductor-place-1 {solved parts take bitra_part_NAME on vss, and their holders gain vss} -body {
        set text [bitra::whatif::place_parts [file join $root circuits bitra.spice] {lb l1} inductor_parts.spice]
        set lines [split $text \n]
        list [lsearch -inline -regexp $lines {^xlb }] [lsearch -inline -regexp $lines {^xl1 }] [lsearch -inline -regexp $lines {^xlsh }] \
            [lsearch -inline -regexp $lines {^xresonator }] [lsearch -inline -regexp $lines {^xoutput }] \
            [lsearch -inline -regexp $lines {^\.subckt bitra_resonator_inductors}] [lsearch -inline -regexp $lines {^\.include inductor_parts}]
    } -result {{xlb in_m b1 vss bitra_part_lb} {xl1 p1 p2 vss bitra_part_l1} {xlsh in_m vb1 bitra_ind l=500p} {xresonator p1 p2 m1 m2 vss bitra_resonator_inductors} {xoutput c4 vtank2 bitra_stage2_inductors} {.subckt bitra_resonator_inductors p1 p2 m1 m2 vss} {.include inductor_parts.spice}}

    test inductor-place-2 {a part the netlist does not hold fails} -body {
        bitra::whatif::place_parts [file join $root circuits bitra.spice] {lx} inductor_parts.spice
    } -returnCodes error -match glob -result {*holds 0 bitra_ind instances named xlx, not one}

    # Coupling tables of the sign runs and ladder steps

    variable table_pairs {{l1 l2 -0.00392} {lb ld2 -0.0009} {le lsh -0.000207}}

    test inductor-table-1 {a step sets its pair's factor, named in either order, and keeps the others} -body {
        list [coupling::with_pair $table_pairs ld2 lb 0.01] [coupling::with_pair $table_pairs l1 l2 -0.01]
    } -result {{{l1 l2 -0.00392} {lb ld2 0.01} {le lsh -0.000207}} {{l1 l2 -0.01} {lb ld2 -0.0009} {le lsh -0.000207}}}

    test inductor-table-2 {a step on a pair that the table lacks fails} -body {
        coupling::with_pair $table_pairs l1 lx 0.01
    } -returnCodes error -match glob -result {*holds no pair l1 and lx}

    test inductor-table-3 {a written table reads back through the bench's reader, signs kept} -setup {
        file mkdir $scratch
    } -body {
        set path [file join $scratch table.txt]
        coupling::write_table $path [coupling::with_pair $table_pairs lb ld2 -0.01] "a test"
        list [lindex [split [bitra::whatif::Read $path] \n] 0] [bitra::bench::read_couplings $path]
    } -cleanup {
        file delete -force $scratch
    } -result {{# Generated by scripts/inductor_coupling.tcl for a test; do not edit} {{l1 l2 -0.00392} {lb ld2 -0.01} {le lsh -0.000207}}}

    test inductor-table-4 {an uncoupled table holds no pair and still reads} -setup {
        file mkdir $scratch
    } -body {
        set path [file join $scratch none.txt]
        coupling::write_table $path {} "a test"
        bitra::bench::read_couplings $path
    } -cleanup {
        file delete -force $scratch
    } -result {}

    test inductor-table-5 {every deck must hold exactly its table's K lines} -setup {
        file mkdir [file join $scratch spec sparam typ]
        file copy [file join $root tests cases coupling deck.sp] [file join $scratch spec sparam typ sparam.sp]
    } -body {
        set pairs {{l1 l2 -0.00392} {lb ld2 0.01}}
        list [coupling::entered $scratch typ $pairs] \
            [catch {coupling::entered $scratch typ {{l1 l2 -0.00392} {lb ld2 -0.01}}} message] $message \
            [catch {coupling::entered $scratch typ [lrange $pairs 0 0]}] [catch {coupling::entered $scratch fast_cold $pairs}]
    } -cleanup {
        file delete -force $scratch
    } -match glob -result {{} 1 {*couples {{l1 l2 -0.00392} {lb ld2 0.01}}, where its table asks {{l1 l2 -0.00392} {lb ld2 -0.01}}} 1 1}

    test inductor-table-6 {the floor plan's record gives every pair's closed form, and a record without one fails} -setup {
        file mkdir $scratch
        bitra::whatif::Write [file join $scratch empty.txt] "Coupling of the placed parts\n"
    } -body {
        list [coupling::floorplan_couplings [file join $root tests cases coupling record.txt]] \
            [catch {coupling::floorplan_couplings [file join $scratch empty.txt]} message] $message
    } -cleanup {
        file delete -force $scratch
    } -match glob -result {{{lb ld2 -0.00137} {lb le +0.00007} {lb lsh -0.00823}} 1 {*records no coupling}}

    # signoff sim's verdicts

    proc sim_log {name} {
        variable root
        file join $root tests cases coupling sim_$name.log
    }

    test inductor-sim-1 {rows met, missed and not measured, with each worst figure and limit} -body {
        set rows {rejection stability_k stability_delta}
        set met [coupling::sim_verdicts [sim_log met] $rows]
        set missed [coupling::sim_verdicts [sim_log missed] $rows]
        set error [coupling::sim_verdicts [sim_log error] $rows]
        list [lmap row $rows {dict get $met $row status}] [dict get $met stability_k worst] [dict get $met stability_delta limit] \
            [dict get $met rejection where] [lmap row $rows {dict get $missed $row status}] [dict get $missed stability_k worst] \
            [dict get $missed rejection limit] [lmap row $rows {dict get $error $row status}]
    } -result {{pass pass pass} 73.42566 {max 1} fast_cold {fail fail fail} -0.9938 {min 25} {error error error}}

    test inductor-sim-2 {a row that the log does not print, or a log that is missing, fails} -body {
        list [catch {coupling::sim_verdicts [sim_log met] {stability_k trim_step}} message] $message \
            [catch {coupling::sim_verdicts [sim_log none] {stability_k}}]
    } -match glob -result {1 {*prints the row trim_step 0 times, not once} 1}

    test inductor-sim-3 {a row with a garbled figure fails} -setup {
        file mkdir $scratch
        set text [bitra::whatif::Read [sim_log met]]
        bitra::whatif::Write [file join $scratch garbled.log] [string map {"73.42566 (at least 1)" "seventy (at least 1)"} $text]
    } -body {
        coupling::sim_verdicts [file join $scratch garbled.log] {stability_k}
    } -cleanup {
        file delete -force $scratch
    } -returnCodes error -match glob -result {*gives the row stability_k no figure and limit*}

    # Worse signs

    proc verdicts {k delta} {
        dict create stability_k [dict create status pass worst $k limit {min 1}] \
            stability_delta [dict create status pass worst $delta limit {max 1}]
    }

    proc margins {k delta} {
        coupling::margins [verdicts $k $delta] {stability_k stability_delta}
    }

    test inductor-sign-1 {each row's worst and its margin to the limit, in the order asked} -body {
        margins 73.4 0.9356
    } -result {{73.4 72.4} {0.9356 0.06440000000000001}}

    test inductor-sign-2 {the sign that keeps less of K's margin is worse, whichever it is} -body {
        set baseline [margins 73.0 0.935]
        list [coupling::worse_sign [margins 3.7 0.935] [margins 3.5 0.935] $baseline -0.001] \
            [coupling::worse_sign [margins 3.5 0.935] [margins 3.7 0.935] $baseline -0.001]
    } -result {- +}

    test inductor-sign-3 {the row whose margin is used most decides, in both orders} -body {
        set baseline [margins 73.0 0.935]
        list [coupling::worse_sign [margins 70.0 0.960] [margins 60.0 0.936] $baseline 0.001] \
            [coupling::worse_sign [margins 60.0 0.936] [margins 70.0 0.960] $baseline 0.001]
    } -result {+ -}

    test inductor-sign-4 {on a tie the closed form's sign stands} -body {
        set baseline [margins 73.0 0.935]
        list [coupling::worse_sign [margins 73.0 0.935] [margins 73.0 0.935] $baseline 0.00005] \
            [coupling::worse_sign [margins 73.0 0.935] [margins 73.0 0.935] $baseline -0.00001]
    } -result {+ -}

    test inductor-sign-5 {a baseline that already misses a row, or a run with no figure, fails} -body {
        list [catch {coupling::worse_sign [margins 3.7 0.935] [margins 3.5 0.935] [margins 0.9 0.935] 0.001} message] $message \
            [catch {coupling::margins [dict create stability_k [dict create status error worst "" limit ""]] {stability_k}} message] $message
    } -match glob -result {1 {*already misses a row (0.9)*} 1 {*gives no figure of stability_k}}

    # Coupling ladder

    test inductor-coupling-1 {every code's centre in both detector states from the sparam log} -body {
        set centres [coupling::code_centres [file join $root tests cases coupling sparam.log]]
        list [llength [dict get $centres off]] [lindex [dict get $centres off] 0] [lindex [dict get $centres on] 0]
    } -result {16 43.035 43.040}

    test inductor-coupling-2 {a log with a code missing fails} -setup {
        file mkdir $scratch
    } -body {
        set path [file join $scratch short.log]
        set lines [split [bitra::whatif::Read [file join $root tests cases coupling sparam.log]] \n]
        bitra::whatif::Write $path [join [lsearch -all -inline -not -regexp $lines {^# code 15 on}] \n]
        coupling::code_centres $path
    } -cleanup {
        file delete -force $scratch
    } -returnCodes error -match glob -result {*logs 15 code centres with the detector on, not 16}

    # A code map falling by 0.3 GHz a code from 42.3 GHz, detector off and
    # on. Each {code shift} moves the off map by shift at that code, tapering
    # to nothing four codes away, so that the map still falls.
    proc centres {args} {
        set even [lmap code [lsearch -all [lrepeat 16 0] 0] {expr {42.3 - 0.3 * $code}}]
        set list $even
        foreach {centre shift} $args {
            set list [lmap value $list code [lsearch -all $list *] {
                expr {$value + $shift * max(0.0, 1.0 - abs($code - $centre) / 4.0)}
            }]
        }
        dict create off $list on $even
    }

    # A map with one code moved alone
    proc bumped {code shift} {
        set map [centres]
        set list [dict get $map off]
        lset list $code [expr {[lindex $list $code] + $shift}]
        dict set map off $list
    }

    test inductor-coupling-3 {the largest centre shift is found wherever it lies, in both orders} -body {
        set baseline [centres]
        list [coupling::centre_reasons typ [centres 4 0.1] $baseline] \
            [coupling::centre_reasons typ [centres 2 0.2 9 -0.31] $baseline] \
            [coupling::centre_reasons slow_hot [centres 2 -0.31 9 0.2] $baseline]
    } -result {{} {{code 9 off at typ moves by -0.310 GHz, more than 0.3 GHz}} {{code 2 off at slow_hot moves by -0.310 GHz, more than 0.3 GHz}}}

    test inductor-coupling-4 {a code that does not lower the centre, or a step past 0.5 GHz, fails} -body {
        set baseline [centres]
        list [coupling::centre_reasons typ [bumped 8 0.31] [bumped 8 0.31]] \
            [coupling::centre_reasons typ [bumped 8 -0.25] [bumped 8 -0.25]]
    } -result {{{code 7 to 8 off at typ: the centre falls by -0.010 GHz, not more than zero} {code 8 to 9 off at typ: the centre falls by 0.610 GHz, more than 0.5 GHz}} {{code 7 to 8 off at typ: the centre falls by 0.550 GHz, more than 0.5 GHz}}}

    test inductor-coupling-8 {a step fails on any row not passing or on a corner with no centres} -body {
        set pass [dict create status pass worst 1.2 where typ text ""]
        set fail [dict create status fail worst 0.9 where typ text ""]
        set baseline [dict create typ [centres] slow_hot [centres]]
        list [coupling::judge [dict create stability_k $pass rejection $pass] [dict create typ [centres]] $baseline] \
            [coupling::judge [dict create stability_k $fail rejection $pass] [dict create typ [centres]] $baseline] \
            [coupling::judge [dict create rejection $pass stability_k $fail] [dict create typ [centres] slow_hot ""] $baseline]
    } -result {{} {{stability_k fails}} {{stability_k fails} {no code centres at slow_hot}}}

    test inductor-coupling-5 {a ladder stops at its first failing rung and keeps the last passing one} -body {
        set rungs {0.003 0.01 0.03 0.1}
        set ladder [lindex [coupling::ladders {{l1 l2}} +] 0]
        set asked {}
        foreach verdict {1 1 0 1} {
            set k [coupling::next_rung $ladder $rungs]
            if {$k eq ""} break
            lappend asked $k
            set ladder [coupling::record $ladder $rungs [dict create k $k passes $verdict]]
        }
        lassign [coupling::outcome $ladder] tolerated failed
        list $asked $tolerated [dict get $failed k]
    } -result {{0.003 0.01 0.03} 0.01 0.03}

    test inductor-coupling-6 {a first rung that fails leaves nothing tolerated, and a ladder that passes throughout ends at its top} -body {
        set rungs {0.003 0.01}
        set failing [coupling::record [lindex [coupling::ladders {{ld2 lb}} -] 0] $rungs [dict create k 0.003 passes 0]]
        set passing [lindex [coupling::ladders {{ld2 lb}} -] 0]
        foreach k $rungs {
            set passing [coupling::record $passing $rungs [dict create k $k passes 1]]
        }
        list [coupling::outcome $failing] [coupling::next_rung $failing $rungs] [coupling::outcome $passing] [coupling::next_rung $passing $rungs]
    } -result {{{} {k 0.003 passes 0}} {} {0.01 {}} {}}

    test inductor-coupling-9 {the summary gives each ladder's outcome against the ladder's own rungs, and the CPU of every step} -setup {
        file mkdir $scratch
    } -body {
        set verdict [dict create status fail worst -0.622 where fast_cold limit {min 1} text ""]
        set rows [list [dict create name stability_k figure sparam.k_min unit "" stretch 0]]
        set baseline [dict create verdicts [dict create stability_k [dict replace $verdict status pass worst 2.319]] \
            centres [dict create fast_cold [centres]] passes 1 reasons {} cpu 46.0]
        set failed [dict create folder ld2_lb_p0.01 k 0.01 passes 0 reasons {{stability_k fails}} cpu 42.0 \
            verdicts [dict create stability_k $verdict] centres [dict create fast_cold [centres]]]
        set passed [dict replace $failed folder l1_l2_m0.01 passes 1 reasons {} cpu 40.0]
        set ladders [list [coupling::record [lindex [coupling::ladders {{ld2 lb}} +] 0] {0.01 0.03} $failed] \
            [coupling::record [lindex [coupling::ladders {{l1 l2}} -] 0] {0.01} $passed]]
        set context [dict create config benches/coupling.toml revision abc1234 largest_step_ghz 0.5 largest_shift_ghz 0.3 \
            ladder {0.01 0.03} table circuits/inductor_couplings.txt corners fast_cold started [clock seconds]]
        set path [file join $scratch summary.txt]
        coupling::summary $path $context $baseline $ladders $rows
        set text [bitra::whatif::Read $path]
        list [regexp -line {^    ld2-lb     \+    below 0.01 +0.01 fails: stability_k fails$} $text] \
            [regexp -line {^    l1-l2      -    0.01 +none, the ladder's top step passed$} $text] \
            [regexp -line {^Time: 3 steps, \d+ s wall, 128 s CPU$} $text]
    } -cleanup {
        file delete -force $scratch
    } -result {1 1 1}

    test inductor-coupling-7 {the sweep's configuration matches signoff/bitra.toml} -body {
        bitra::whatif::drift [bitra::whatif::toml [file join $root benches coupling.toml]] \
            [bitra::whatif::toml [file join $root signoff bitra.toml]] {sparam}
    } -result {}

    cleanupTests
}
namespace delete ::bitra_inductor_test
