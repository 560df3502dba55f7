# Tests of scripts/floorplan.tcl, the macro's floor plan with its drawn inductors

package require tcltest 2.5
namespace eval ::bitra_floorplan_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases floorplan]
    variable scratch [file join $root build tests floorplan]
    variable routes [file join $root tests cases derive routes.txt]
    set argv0_saved $::argv0
    set ::argv0 floorplan.test
    source [file join $root scripts floorplan.tcl]
    set ::argv0 $argv0_saved
    file mkdir $scratch

    proc case {name} {
        variable cases
        file join $cases $name
    }

    proc evaluate {plan {table parts.txt} {parts parts} {scratch_parts parts} {tolerance tolerance.txt}} {
        variable routes
        floorplan::evaluate [case $plan] [case $table] [case $parts] [case $scratch_parts] $routes [case $tolerance]
    }

    # Verdict of every check, as name 1 or 0
    proc verdicts {result} {
        set verdicts {}
        foreach check [dict get $result checks] {
            lappend verdicts [dict get $check name] [dict get $check pass]
        }
        return $verdicts
    }

    proc failing {result} {
        set names {}
        foreach check [dict get $result checks] {
            if {![dict get $check pass]} {
                lappend names [dict get $check name]
            }
        }
        return $names
    }

    proc faults {result name} {
        foreach check [dict get $result checks] {
            if {[dict get $check name] eq $name} {
                return [dict get $check faults]
            }
        }
        error "no check $name"
    }

    proc off {value reference} {
        expr {abs($value / $reference - 1.0)}
    }

    # Complete elliptic integrals K(m) and E(m) of modulus k, by the
    # arithmetic-geometric mean
    proc elliptic {k} {
        set a 1.0
        set b [expr {sqrt(1.0 - $k * $k)}]
        set sum [expr {$k * $k / 2.0}]
        set power 1.0
        for {set i 0} {$i < 30} {incr i} {
            set c [expr {($a - $b) / 2.0}]
            set sum [expr {$sum + $power * $c * $c}]
            set power [expr {2.0 * $power}]
            lassign [list [expr {($a + $b) / 2.0}] [expr {sqrt($a * $b)}]] a b
        }
        set big_k [expr {acos(-1.0) / (2.0 * $a)}]
        list $big_k [expr {$big_k * (1.0 - $sum)}]
    }

    # Maxwell's mutual inductance of two coaxial circular filaments, pH
    proc maxwell {r1 r2 z} {
        set k [expr {sqrt(4.0 * $r1 * $r2 / (($r1 + $r2) ** 2 + $z * $z))}]
        lassign [elliptic $k] big_k big_e
        expr {4e-7 * acos(-1.0) * sqrt($r1 * $r2) * 1e-6 * ((2.0 / $k - $k) * $big_k - 2.0 / $k * $big_e) * 1e12}
    }

    proc circle {radius z sides} {
        set loop {}
        for {set i 0} {$i < $sides} {incr i} {
            set angle [expr {2.0 * acos(-1.0) * $i / $sides}]
            lappend loop [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}] $z
        }
        return $loop
    }

    # Neumann integral

    test floorplan-neumann-1 {two coaxial loops of one radius match Maxwell's formula} -body {
        set m [floorplan::mutual [circle 50.0 0.0 64] [circle 50.0 20.0 64]]
        list [format %.1f [maxwell 50.0 50.0 20.0]] [expr {[off $m [maxwell 50.0 50.0 20.0]] < 0.01}]
    } -result {67.5 1}

    test floorplan-neumann-2 {coaxial loops of two radii in one plane match Maxwell's formula} -body {
        set m [floorplan::mutual [circle 100.0 0.0 64] [circle 40.0 0.0 64]]
        list [format %.1f [maxwell 100.0 40.0 0.0]] [expr {[off $m [maxwell 100.0 40.0 0.0]] < 0.01}]
    } -result {33.7 1}

    test floorplan-neumann-3 {a loop against its copy a GMD away gives the closed-form self inductance} -body {
        # mu0 R (ln(8R/a) - 2) for a 50 um loop of an 8 by 3 um strip
        set gmd [expr {0.2235 * 11.0}]
        set closed [expr {4e-7 * acos(-1.0) * 50e-6 * (log(8.0 * 50.0 / $gmd) - 2.0) * 1e12}]
        set l [floorplan::self [circle 50.0 0.0 64] 8.0 3.0]
        list [format %.0f $closed] [expr {[off $l $closed] < 0.01}]
    } -result {194 1}

    test floorplan-neumann-4 {the coupling factor of two coaxial loops} -body {
        set a [circle 50.0 0.0 64]
        set b [circle 50.0 40.0 64]
        set k [expr {[floorplan::mutual $a $b] / [floorplan::self $a 8.0 3.0]}]
        set expected [expr {[maxwell 50.0 50.0 40.0] / [floorplan::self $a 8.0 3.0]}]
        list [format %.3f $k] [expr {[off $k $expected] < 0.01}]
    } -result {0.172 1}

    test floorplan-neumann-5 {a reversed loop couples with the opposite sign} -body {
        set b [circle 50.0 40.0 64]
        set reversed {}
        foreach {x y z} $b {
            set reversed [linsert $reversed 0 $x $y $z]
        }
        format %.6f [expr {[floorplan::mutual [circle 50.0 0.0 64] $reversed] / [floorplan::mutual [circle 50.0 0.0 64] $b]}]
    } -result -1.000000

    test floorplan-neumann-6 {a drawn turn's loop has the self inductance of a circle of its area} -body {
        # Ld2's centreline is an octagon 98 um across its flats; its leads
        # add a little, a factor 2 would not pass
        set row [dict get [floorplan::read_table [case parts.txt]] ld2]
        set part [floorplan::load_part [case parts/ld2.json] ld2 $row]
        set loop [floorplan::flat_loop [floorplan::centreline $part]]
        set area [expr {2.0 * (sqrt(2.0) - 1.0) * 98.0 ** 2}]
        set radius [expr {sqrt($area / acos(-1.0))}]
        set gmd [expr {0.2235 * 11.0}]
        set closed [expr {4e-7 * acos(-1.0) * $radius * 1e-6 * (log(8.0 * $radius / $gmd) - 2.0) * 1e12}]
        set ratio [expr {[floorplan::self $loop 8.0 3.0] / $closed}]
        expr {$ratio > 1.0 && $ratio < 1.15}
    } -result 1

    test floorplan-neumann-7 {filaments that run along one another fail} -body {
        floorplan::mutual {0 0 0 10 0 0 10 10 0} {5 0 0 15 0 0 15 -10 0}
    } -returnCodes error -match glob -result {*filament meets another segment*}

    test floorplan-centreline-1 {only a single turn's centreline is drawn} -body {
        set row [dict get [floorplan::read_table [case parts.txt]] ld2]
        set part [floorplan::load_part [case parts/ld2.json] ld2 $row]
        dict set part turns 2
        floorplan::centreline $part
    } -returnCodes error -result {floorplan: ld2 has 2 turns, and only a single turn's centreline is drawn}

    test floorplan-centreline-2 {a marker that is not the turn plus 30 um fails} -body {
        set row [dict get [floorplan::read_table [case parts.txt]] ld2]
        set part [floorplan::load_part [case parts/ld2.json] ld2 $row]
        dict set part d 80
        floorplan::centreline $part
    } -returnCodes error -match glob -result {*marker of ld2 is 166.02 um across, not its turn plus 30 um*}

    # Geometry

    test floorplan-geometry-1 {a turn by 90 degrees is counterclockwise} -body {
        floorplan::move {0 0 10 0 10 5} 90 100 200
    } -result {100 200 100 210 95 210}

    test floorplan-geometry-2 {touching boxes are 0 apart and share no area} -body {
        set a [floorplan::box_polygon {0 0 10 10}]
        set b [floorplan::box_polygon {10 0 20 10}]
        list [floorplan::distance $a $b] [floorplan::overlap $a $b]
    } -result {0.0 0}

    test floorplan-geometry-3 {a box inside another is 0 apart and overlaps} -body {
        set a [floorplan::box_polygon {0 0 100 100}]
        set b [floorplan::box_polygon {40 40 60 60}]
        list [floorplan::distance $a $b] [floorplan::overlap $a $b]
    } -result {0.0 1}

    test floorplan-geometry-4 {the gap between two boxes corner to corner} -body {
        format %.3f [floorplan::distance [floorplan::box_polygon {0 0 10 10}] [floorplan::box_polygon {13 14 20 20}]]
    } -result 5.000

    test floorplan-geometry-5 {a point on a shared edge of two boxes is inside their union} -body {
        set boxes {{0 0 10 10} {10 0 20 10}}
        list [floorplan::on_outline 10 5 $boxes] [floorplan::on_outline 10 10 $boxes] [floorplan::on_outline 25 5 $boxes]
    } -result {0 1 0}

    # Rules

    test floorplan-rules-1 {a pair's clearance is the same in both orders} -body {
        lmap {a b} {ld2 lsh lsh ld2 lb ld2 ld2 lb ld1 lb lb ld1 l1 l2 le lsh} {floorplan::need $a $b}
    } -result {65.0 65.0 55.0 55.0 25.0 25.0 20.0 20.0}

    # Whole plans

    test floorplan-plan-1 {the good case passes every check} -body {
        verdicts [evaluate good.txt]
    } -result {pins 1 markers 1 clearances 1 blocks 1 routes 1 path 1 area 1 coupling 1}

    test floorplan-plan-2 {overlapping markers fail and name the parts} -body {
        set result [evaluate overlap.txt]
        list [failing $result] [lindex [faults $result markers] 0]
    } -result {{markers clearances coupling} {the IND markers of lb and ld2 overlap or touch}}

    test floorplan-plan-3 {a pair closer than its need fails, though every default clearance holds} -body {
        set result [evaluate close.txt]
        list [failing $result] [faults $result clearances]
    } -result {clearances {{ld2 and lsh have 55.73 um of plane between them, and their pair needs 65.00 um}}}

    test floorplan-plan-4 {the same pair fails with the plan and the table in the other order} -body {
        set result [evaluate close_reversed.txt parts_reversed.txt]
        list [failing $result] [faults $result clearances]
    } -result {clearances {{ld2 and lsh have 55.73 um of plane between them, and their pair needs 65.00 um}}}

    test floorplan-plan-5 {a macro over the area limit fails} -body {
        set result [evaluate area.txt]
        list [failing $result] [faults $result area]
    } -result {area {{the macro with its parts takes 0.4096 mm2, over the 0.40 mm2 limit}}}

    test floorplan-plan-6 {a planned route on the filter's path over 40 pH fails} -body {
        set result [evaluate path.txt]
        list [failing $result] [faults $result path] [format %.2f [dict get [lindex [dict get $result checks] 5] total]]
    } -result {path {{the filter's path at code 0 sums to 43.72 pH, over the 40.0 pH limit}} 43.72}

    test floorplan-plan-7 {the good case's path is the core table's sum, as the benches log it} -body {
        set result [evaluate good.txt]
        format %.2f [dict get [lindex [dict get $result checks] 5] total]
    } -result 27.07

    test floorplan-plan-8 {a block within 20 um of a marker fails} -body {
        set result [evaluate plane_block.txt]
        list [failing $result] [faults $result blocks]
    } -result {blocks {{the vss plane runs 12.49 um beyond the marker of ld2 to the ctrl outline, under 20.00 um}}}

    test floorplan-plan-9 {a macro edge within 20 um of a marker fails} -body {
        set result [evaluate plane_edge.txt]
        list [failing $result] [faults $result blocks]
    } -result {blocks {{the vss plane runs 13.98 um beyond the marker of ld2 to the macro's edge, under 20.00 um}}}

    test floorplan-plan-10 {terminals off the core's outline fail} -body {
        set result [evaluate outline.txt]
        list [failing $result] [faults $result pins]
    } -result {pins {{terminal in_m.lsh at (250.00, 294.95) is not on the core's outline} {terminal vb1 at (250.00, 305.05) is not on the core's outline}}}

    test floorplan-plan-11 {a part off its terminals fails} -body {
        set result [evaluate pin.txt]
        list [failing $result] [lindex [faults $result pins] 0]
    } -result {pins {ld2 pin c4 at (450.00, 357.05) lands on 0 terminals of c4, not one}}

    test floorplan-plan-12 {two in_m terminals with no route between them fail} -body {
        set result [evaluate unjoined.txt]
        list [failing $result] [faults $result routes]
    } -result {routes {{terminals in_m.lb and in_m.lsh of node in_m are not joined by a planned route}}}

    test floorplan-plan-13 {a link shorter than its terminals lie apart fails} -body {
        faults [evaluate short_link.txt] routes
    } -result {{route in_m from in_m.lb to in_m.lsh is 90.00 um, shorter than the 100.00 um between them}}

    test floorplan-plan-14 {the in_m link's L and R come from the route closed form} -body {
        set result [evaluate good.txt]
        set segment [lindex [dict get $result segments] 0]
        set per [bitra::routes::per_length metal6 6]
        list [dict get $segment net] [expr {[off [dict get $segment l] [expr {[dict get $per l] * 120e-6}]] < 1e-9}] \
            [expr {[off [dict get $segment r] [expr {[dict get $per r] * 120e-6}]] < 1e-9}]
    } -result {in_m 1 1}

    test floorplan-plan-15 {every pair of placed parts, the strip too, gets a coupling factor below 1} -body {
        set coupling [dict get [evaluate good.txt] coupling]
        list [lsort [dict keys [dict get $coupling selfs]]] \
            [lmap pair [dict get $coupling pairs] {expr {abs([lindex $pair 3]) < 1.0 && [lindex $pair 3] != 0}}]
    } -result {{lb ld2 le lsh} {1 1 1 1 1 1}}

    # A strip over the plane
    # Two straight strips 2 mm long, 8 by 3 um, their centrelines 11.23 um
    # over the plane: a wire over a plane has mu0 / 2 pi ln(2h / a) a unit
    # length, and two of them s apart share mu0 / 2 pi ln(sqrt(s^2 + 4h^2) / s).

    proc strip {x y length} {
        dict create name strip pins [list [dict create node a x $x y $y] [dict create node b x $x y [expr {$y + $length}]]]
    }

    test floorplan-strip-1 {a long strip's inductance is half its image loop's, a wire's over the plane} -body {
        lassign [floorplan::strip_loop [strip 0.0 0.0 2000.0] 22.46] loop normal
        set l [expr {[floorplan::self $loop 8.0 3.0 $normal] / 2.0}]
        set closed [expr {0.2 * 2000.0 * log(22.46 / (0.2235 * 11.0))}]
        list [format %.0f $closed] [expr {[off $l $closed] < 0.03}]
    } -result {885 1}

    test floorplan-strip-2 {the image loops of two long strips side by side share twice the closed form of two wires over a plane, reversed with the pins} -body {
        set first [lindex [floorplan::strip_loop [strip 0.0 0.0 2000.0] 22.46] 0]
        set second [lindex [floorplan::strip_loop [strip 20.0 0.0 2000.0] 22.46] 0]
        set back [strip 20.0 2000.0 -2000.0]
        set reversed [lindex [floorplan::strip_loop $back 22.46] 0]
        set closed [expr {0.2 * 2000.0 * log(sqrt(400.0 + 22.46 ** 2) / 20.0)}]
        set m [floorplan::mutual $first $second]
        list [format %.0f $closed] [expr {[off [expr {$m / 2.0}] $closed] < 0.03}] [format %.3f [expr {[floorplan::mutual $first $reversed] / $m}]]
    } -result {163 1 -1.000}

    test floorplan-strip-3 {Le's closed form is close to its solved 29.7 pH} -body {
        set l [dict get [dict get [evaluate good.txt] coupling] selfs le]
        expr {$l > 27.0 && $l < 33.0}
    } -result 1

    # Coupling against the tolerated coupling

    test floorplan-coupling-1 {a pair placed over a third of its tolerance fails, and the table may name it in either order} -body {
        set result [evaluate good.txt parts.txt parts parts tolerance_tight.txt]
        list [failing $result] [faults $result coupling]
    } -result {coupling {{ld2 and lsh couple by 0.001089, over a third of the 0.003 that the pair tolerates}}}

    test floorplan-coupling-2 {the pair that fails follows the tolerance, in both orders and at either sign} -body {
        set pairs {{la lb 0.1 0.0021} {lc ld -0.1 -0.0021}}
        lmap tolerances [list [dict create {la lb} 0.01 {lc ld} 0.006] [dict create {la lb} 0.006 {lc ld} 0.01]] {
            dict get [floorplan::check_coupling $pairs $tolerances] faults
        }
    } -result {{{lc and ld couple by 0.002100, over a third of the 0.006 that the pair tolerates}} {{la and lb couple by 0.002100, over a third of the 0.006 that the pair tolerates}}}

    test floorplan-coupling-3 {a coupling of exactly a third passes, and a pair of no tolerance fails} -body {
        set pairs {{la lb 0.1 0.001} {lc ld 0.1 0.0}}
        list [dict get [floorplan::check_coupling $pairs [dict create {la lb} 0.003 {lc ld} 0.001]] pass] \
            [dict get [floorplan::check_coupling $pairs [dict create {la lb} 0.003 {lc ld} 0]] pass] \
            [dict get [floorplan::check_coupling [lrange $pairs 0 0] [dict create {la lb} 0]] pass]
    } -result {1 1 0}

    test floorplan-coupling-4 {a table short of a placed pair, or with a pair that the plan does not place, fails} -body {
        list [faults [evaluate good.txt parts.txt parts parts tolerance_short.txt] coupling] \
            [faults [evaluate good.txt parts.txt parts parts tolerance_extra.txt] coupling]
    } -result {{{le and lsh have no tolerated coupling}} {{the tolerance table gives l1 and lb a tolerance, and the plan places no such pair}}}

    test floorplan-coupling-5 {a tolerance table that is missing, headless, garbled, empty or gives a pair twice fails} -body {
        lmap tolerance {none.txt tolerance_headless.txt tolerance_garbled.txt tolerance_empty.txt tolerance_twice.txt} {
            catch {evaluate good.txt parts.txt parts parts $tolerance} message
            regsub {^.*(not readable|naming its generator|line 4 is no two parts|gives no pair|a second tolerance).*$} $message {\1}
        }
    } -result {{not readable} {naming its generator} {line 4 is no two parts} {gives no pair} {a second tolerance}}

    # Coupling table

    proc couplings {signs} {
        floorplan::coupling_table [evaluate good.txt] [case $signs] "the good case"
    }

    test floorplan-couplings-1 {the table takes each pair's closed-form magnitude at the sign record's sign, given in either order} -body {
        set pairs {}
        foreach line [split [couplings signs.txt] \n] {
            if {[regexp {^\s+(\w+)\s+(\w+)\s+(\S+)\s+#} $line -> a b k]} {
                lappend pairs $a $b $k
            }
        }
        return $pairs
    } -result {lb ld2 -0.001374 lb le +0.000066 lb lsh +0.008227 ld2 le -0.000098 ld2 lsh -0.001089 le lsh +0.000203}

    test floorplan-couplings-2 {the table names its generator and the run behind its signs} -body {
        set lines [split [couplings signs.txt] \n]
        list [lindex $lines 0] [llength [lsearch -all -glob $lines "*sparam bench at fast_cold*"]]
    } -result {{# Generated by scripts/floorplan.tcl from the good case (make inductor-couplings); do not edit} 1}

    test floorplan-couplings-3 {a sign record that is missing, headless, garbled, short of a pair or with a pair too many fails} -body {
        lmap signs {none.txt signs_headless.txt signs_garbled.txt signs_short.txt signs_extra.txt} {
            catch {couplings $signs} message
            regsub {^.*(not readable|naming its generator|line 4 is no pair|no sign for le and lsh|signs l9 and lb).*$} $message {\1}
        }
    } -result {{not readable} {naming its generator} {line 4 is no pair} {no sign for le and lsh} {signs l9 and lb}}

    test floorplan-couplings-4 {the bench reads the table back, every pair with its factor} -body {
        set path [file join $scratch couplings.txt]
        floorplan::Write $path "[couplings signs.txt]\n"
        lmap pair [bitra::bench::read_couplings $path] {format %g [lindex $pair 2]}
    } -result {-0.001374 6.6e-05 0.008227 -9.8e-05 -0.001089 0.000203}

    # The committed table is the floor plan's, from the parts that make
    # floorplan draws
    test floorplan-couplings-current {circuits/inductor_couplings.txt is the generator's output from the floor plan and the sign record} -body {
        set result [floorplan::evaluate [file join $root layout floorplan.txt] [file join $root layout inductor_parts.txt] \
            [file join $root build inductors] [file join $root build floorplan parts] $routes \
            [file join $root circuits inductor_coupling_tolerance.txt]]
        set table [floorplan::coupling_table $result [file join $root circuits inductor_coupling_signs.txt] \
            "layout/floorplan.txt and circuits/inductor_coupling_signs.txt"]
        string equal "$table\n" [floorplan::Read [file join $root circuits inductor_couplings.txt]]
    } -result 1

    # Faulty inputs

    test floorplan-input-1 {a missing placement table fails} -body {
        evaluate nowhere.txt
    } -returnCodes error -match glob -result {floorplan: *nowhere.txt is not readable}

    test floorplan-input-2 {a word for a number fails and names its line} -body {
        evaluate garbled_number.txt
    } -returnCodes error -match glob -result {floorplan: *garbled_number.txt line 10: y "two" is not a number}

    test floorplan-input-3 {a line of an unknown kind fails} -body {
        evaluate unknown_line.txt
    } -returnCodes error -match glob -result {*unknown_line.txt line 23: unknown line "pad"*}

    test floorplan-input-4 {a line with a field missing fails} -body {
        evaluate fields.txt
    } -returnCodes error -match glob -result {*fields.txt line 9: a terminal line has 4 fields, found 3}

    test floorplan-input-5 {a rotation that is no multiple of 90 degrees fails} -body {
        evaluate rotation.txt
    } -returnCodes error -match glob -result {*rotation.txt line 10: rotation 45 of lb is not 0, 90, 180 or 270}

    test floorplan-input-6 {a plan without its macro outline fails} -body {
        evaluate no_macro.txt
    } -returnCodes error -match glob -result {*no_macro.txt has no macro line}

    test floorplan-input-7 {a part of the table left unplaced fails} -body {
        evaluate missing_part.txt
    } -returnCodes error -result {floorplan: the plan places no part le of the part table}

    test floorplan-input-8 {a part drawn to other sizes than the table's fails} -body {
        evaluate good.txt parts_stale.txt
    } -returnCodes error -match glob -result {floorplan: *lb.json was drawn with d 100.0 where the table asks 101: draw the parts again}

    test floorplan-input-9 {a garbled part record fails} -body {
        evaluate good.txt parts.txt garbled garbled
    } -returnCodes error -match glob -result {floorplan: *garbled/lb.json is not a part record*}

    test floorplan-input-10 {a missing part record fails} -body {
        evaluate good.txt parts.txt nowhere nowhere
    } -returnCodes error -match glob -result {floorplan: *nowhere/lb.json is not readable}

    test floorplan-input-11 {a part whose plan gives another lead than the table is read from the scratch folder} -body {
        list [catch {evaluate good.txt parts_no_lead.txt parts nowhere} message] $message \
            [lindex [verdicts [evaluate good.txt parts.txt parts nowhere]] end]
    } -match glob -result {1 {floorplan: *nowhere/lb.json is not readable} 1}

    test floorplan-input-12 {a missing core route table fails} -body {
        floorplan::evaluate [case good.txt] [case parts.txt] [case parts] [case parts] [case nowhere.txt] [case tolerance.txt]
    } -returnCodes error -match glob -result {floorplan: route table *nowhere.txt is not readable}

    test floorplan-input-13 {a route height other than the kit's fails} -body {
        set path [file join $scratch height.txt]
        set channel [open $path w]
        puts $channel [string map {"metal6 120 6 4.93" "metal6 120 6 5.5"} [floorplan::Read [case good.txt]]]
        close $channel
        floorplan::evaluate $path [case parts.txt] [case parts] [case parts] $routes [case tolerance.txt]
    } -returnCodes error -match glob -result {*height.txt line 14: height 5.5 um differs from the kit's metal6 at 4.930 um}

    # Leads and the record

    test floorplan-leads-1 {the scratch table takes the plan's leads and names the parts to draw again} -body {
        set out [file join $scratch parts.txt]
        set redraw [floorplan::scratch_table [case parts_no_lead.txt] [floorplan::read_plan [case good.txt]] $out]
        list $redraw [lindex [dict get [floorplan::read_table $out] lb] 0] [dict get [floorplan::read_table $out] lb lead]
    } -result {lb kind 20}

    test floorplan-record-1 {the record says what made it and gives every check's verdict} -body {
        set text [floorplan::record [evaluate area.txt] tests/cases/floorplan/area.txt]
        list [lindex [split $text \n] 0] [regexp -all -line {^Check \S+: (pass|FAIL)$} $text] \
            [regexp -line {^Check area: FAIL$} $text] [lindex [split $text \n] end]
    } -result {{Generated by scripts/floorplan.tcl from tests/cases/floorplan/area.txt (make floorplan); do not edit} 8 1 {7 of 8 checks pass}}

    test floorplan-main-1 {the check fails its caller on a failing plan and still writes the record} -body {
        set record [file join $scratch record.txt]
        file delete $record
        set status [floorplan::main [list check --plan [case path.txt] --table [case parts.txt] --parts [case parts] \
            --scratch [case parts] --routes $routes --record $record --drawing [file join $scratch drawing.txt] \
            --couplings [file join $scratch couplings.txt] --signs [case signs.txt] --tolerance [case tolerance.txt]]]
        list $status [regexp -line {^Check path: FAIL$} [floorplan::Read $record]]
    } -output {*a check fails*} -match glob -errorOutput {*over the 40.0 pH limit*} -result {1 1}

    test floorplan-main-2 {an unknown option fails} -body {
        floorplan::main {check --plans x}
    } -returnCodes error -match glob -result {floorplan: unknown option --plans*}

    proc tight_main {open} {
        variable scratch
        variable routes
        set record [file join $scratch record_tight.txt]
        file delete $record
        set status [floorplan::main [list check --plan [case good.txt] --table [case parts.txt] --parts [case parts] \
            --scratch [case parts] --routes $routes --record $record --drawing [file join $scratch drawing.txt] \
            --couplings [file join $scratch couplings.txt] --signs [case signs.txt] \
            --tolerance [case tolerance_tight.txt] --open $open]]
        set text [floorplan::Read $record]
        regexp {Check coupling: FAIL\n(.*?)\n\n} $text -> block
        list $status [info exists block] [string match "*This check is open*" $block]
    }

    test floorplan-main-3 {an open check that fails is recorded as open and leaves the caller passing, and only it} -body {
        list [tight_main coupling] [tight_main {}] [tight_main area]
    } -output {*an open check fails and every other passes*} -match glob -errorOutput {*coupling (open): ld2 and lsh couple by*} -result {{0 1 1} {1 1 0} {1 1 0}}

    test floorplan-main-4 {an open check that the floor plan does not have fails} -body {
        tight_main nosuch
    } -returnCodes error -match glob -result {floorplan: --open names nosuch, which is no check of the floor plan*}

    # Fails until the core is redrawn and the parts are placed (tests/known_misses.txt)
    test floorplan-placed-coupling {every placed pair of the committed floor plan couples by at most a third of what it tolerates} -body {
        set result [floorplan::evaluate [file join $root layout floorplan.txt] [file join $root layout inductor_parts.txt] \
            [file join $root build inductors] [file join $root build floorplan parts] $routes \
            [file join $root circuits inductor_coupling_tolerance.txt]]
        foreach check [dict get $result checks] {
            if {[dict get $check name] eq "coupling"} {
                return [dict get $check faults]
            }
        }
        return "no coupling check"
    } -result {}

    cleanupTests
}
namespace delete ::bitra_floorplan_test
