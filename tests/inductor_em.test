# Drawn inductors: the stack handed to the solver, the part files and one coarse solve

package require tcltest 2.5
package require json
namespace eval ::bitra_inductor_em_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable python [file join $root build venv bin python]
    variable script [file join $root scripts inductor_em.py]
    source [file join $root scripts inductor_em.tcl]

    proc scratch {name} {
        set folder [file join [temporaryDirectory] inductor_em $name]
        file delete -force $folder
        file mkdir $folder
        return $folder
    }

    # Python helpers of the solver script, called on their own
    proc python {code} {
        variable python
        variable script
        if {![file executable $python]} {
            error "$python is missing: make venv builds it"
        }
        set prelude "import sys; sys.argv = \['x'\]; exec(open('$script').read().split('\\nif __name__')\[0\])"
        string trim [exec $python -c "$prelude\n$code" 2>@1]
    }

    # Stack
    test stack-1.1 "the slab under the Metal1 plane has the series permittivity of its layers" -body {
        set stack [json::json2dict [inductor_em::stack_json]]
        # 0.4 um at 8.85, 0.4 at 3.95, 0.04 at 6.5, 0.64 and 0.42 at 4.1, as the ITF lists them
        set expected [expr {1.9 / (0.4 / 8.85 + 0.4 / 3.95 + 0.04 / 6.5 + 1.06 / 4.1)}]
        lassign [lindex [dict get $stack dielectrics] 0] bottom top er
        list $bottom $top [expr {abs($er / $expected - 1) < 1e-4}] [dict get $stack plane]
    } -result {0.0 1.9 1 1.9}

    test stack-1.2 "TopMetal2 and TopMetal1 carry the conductivity of their sheet resistance" -body {
        set stack [json::json2dict [inductor_em::stack_json]]
        list [format %.4g [dict get $stack topmetal2 sigma]] [format %.4g [dict get $stack topmetal1 sigma]] \
            [dict get $stack topmetal2 bottom] [dict get $stack topmetal1 top]
    } -result {3.03e+07 2.778e+07 11.63 8.83}

    test stack-1.3 "the slabs over the plane meet and merge where the permittivity repeats" -body {
        set slabs [dict get [json::json2dict [inductor_em::stack_json]] dielectrics]
        set gaps 0
        foreach lower [lrange $slabs 0 end-1] upper [lrange $slabs 1 end] {
            if {abs([lindex $lower 1] - [lindex $upper 0]) > 1e-9 || [lindex $lower 2] == [lindex $upper 2]} {
                incr gaps
            }
        }
        list [llength $slabs] $gaps [lindex $slabs 1]
    } -result {4 0 {1.9 14.63 4.1}}

    test stack-1.4 "an ITF without Metal1 stops the stack" -body {
        set folder [scratch itf]
        set itf [file join $folder nokit.itf]
        set channel [open $itf w]
        puts $channel "DIELECTRIC ox {THICKNESS=1.0 ER=4.1}\nCONDUCTOR TopMetal2 {THICKNESS=3.0 RPSQ=0.011}\nDIELECTRIC base {THICKNESS=1.0 ER=4.1}"
        close $channel
        inductor_em::stack_json $itf
    } -returnCodes error -match glob -result "*no Metal1*"

    # Part files
    test part-1.1 "a strip part has its second pin on the far end, facing up" -body {
        set part [json::json2dict [inductor_em::strip_part strip 8.0 50]]
        set pins [dict get $part pins]
        list [dict get [lindex $pins 1] side] [dict get [lindex $pins 1] box] [llength [dict get $part shapes topmetal2]]
    } -result {top {-4 49 4 51} 1}

    test part-1.2 "the part table lists every part and refuses an unknown one" -body {
        set names [inductor_em::part_names $inductor_em::parts]
        list [llength $names] [catch {inductor_em::main {--only nopart}} message] $message
    } -match glob -result {7 1 {*nopart is no part*}}

    test part-1.3 "a missing part table fails" -body {
        inductor_em::part_names [file join [scratch table] none.txt]
    } -returnCodes error -match glob -result "*not readable*"

    # Solver helpers
    test mirror-1.1 "even and odd halves give back the Y of a symmetric two-port" -body {
        python {
y11, y12 = complex(0.004, -0.03), complex(-0.001, 0.025)
s = s_of_y(y11, y12)
d = (1 + s[(1, 1)]) * (1 + s[(2, 2)]) - s[(1, 2)] * s[(2, 1)]
back11 = ((1 - s[(1, 1)]) * (1 + s[(2, 2)]) + s[(1, 2)] * s[(2, 1)]) / (50 * d)
back22 = ((1 + s[(1, 1)]) * (1 - s[(2, 2)]) + s[(1, 2)] * s[(2, 1)]) / (50 * d)
back12 = -2 * s[(1, 2)] / (50 * d)
print(round(abs(back11 - y11) * 1e6, 3), round(abs(back12 - y12) * 1e6, 3), round(abs(back22 - y11) * 1e6, 3))
        }
    } -result {0.0 0.0 0.0}

    test mirror-1.2 "a part whose pins are not mirror images is solved whole" -body {
        python {
box = [[-4, 0], [4, 0], [4, 10], [-4, 10]]
shapes = {"topmetal2": [box]}
even = {"pins": [{"box": [-3, -1, -1, 1]}, {"box": [1, -1, 3, 1]}], "shapes": shapes}
odd = {"pins": [{"box": [-3, -1, -1, 1]}, {"box": [1, -1, 4, 1]}], "shapes": shapes}
across = {"pins": [{"box": [-1, -1, 1, 1]}], "shapes": shapes}
print(symmetric(even), symmetric(odd), symmetric(across))
        }
    } -result {True False False}

    # Known answer
    # A single turn of 150 um outside at 1 GHz over its open window, on one
    # coarse mesh, against the closed-form loop of its area. The vss plane
    # beyond the marker carries the image currents of the turn and lowers its
    # L (8 % under the closed form on the solve's own mesh), and the coarse
    # mesh moves L by a few percent more, so the solve must land from 15 %
    # under to 5 % over. A plane closed under the turn, 9.7 um down, costs
    # over 35 %. The same turn is solved by a copy of the solver patched to
    # close the window again, which both checks must fail.
    variable known_options {--size 12 --edge 6 --growth 0.6}
    variable known_low -0.15
    variable known_high 0.05

    proc known_solves {} {
        variable root
        variable python
        variable known_options
        variable known
        if {[info exists known]} {
            return $known
        }
        set folder [scratch known]
        exec env KLAYOUT_PATH=[file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout] \
            {*}[auto_execok klayout] -zz -rd table=[file join $root tests cases inductor_em known_turn.txt] \
            -rd folder=$folder -r [file join $root layout inductors.py] 2>@1
        set stack [inductor_em::Stack $folder]

        # The patched copy
        set copy [file join $folder copy]
        file mkdir [file join $copy scripts]
        file copy [file join $root scripts inductor_em.py] [file join $copy scripts]
        exec patch -s -p1 -d $copy -i [file join $root tests faults closed_window.patch] 2>@1

        set part [file join $folder turn.json]
        set channels {}
        foreach {name script} [list open [file join $root scripts inductor_em.py] \
                closed [file join $copy scripts inductor_em.py]] {
            set command [list $python $script --part $part --stack $stack --out [file join $folder $name] \
                --touchstone [file join $folder $name.s2p] --freqs 1 --palace [file join $root build venv bin palace] \
                {*}$known_options]
            lappend channels $name [open "|$command 2>@1" r]
        }
        set known [dict create]
        foreach {name channel} $channels {
            set output [read $channel]
            if {[catch {close $channel} message]} {
                error "known-answer solve $name failed: $output $message"
            }
            puts "inductor_em known answer, [expr {$name eq "open" ? "open" : "closed (patched)"}] window: [string trim $output]"
            set solve [bitra::inductor::read_solve [file join $folder $name.s2p] 1]
            set spot [bitra::inductor::point [lindex [dict get $solve freqs] 0] [lindex [bitra::inductor::admittances $solve] 0]]
            dict set known $name [dict create l_eff [dict get $spot l_eff] mesh [file join $folder $name part.msh] part $part]
        }
        return $known
    }

    proc known_error {name} {
        set stack [json::json2dict [inductor_em::stack_json]]
        set part [json::json2dict [inductor_em::Read [dict get [known_solves] $name part]]]
        set closed [inductor_em::loop_inductance [dict get $part w] [dict get $part d] [dict get $stack topmetal2 thickness]]
        set solved [dict get [known_solves] $name l_eff]
        puts [format "inductor_em known answer, %s window: %.1f pH against the closed form's %.1f pH (%+.1f %%)" \
            $name [expr {$solved * 1e12}] [expr {$closed * 1e12}] [expr {($solved / $closed - 1) * 100}]]
        expr {$solved / $closed - 1}
    }

    proc in_band {error} {
        variable known_low
        variable known_high
        expr {$error >= $known_low && $error <= $known_high}
    }

    test known-1.1 "the closed-form loop of a 150 um single turn's area is about 318 pH" -body {
        format %.1f [expr {[inductor_em::loop_inductance 8 134 3] * 1e12}]
    } -result 317.9

    test known-1.2 "a 150 um single turn over its open window lands within the closed form's band at 1 GHz" -body {
        in_band [known_error open]
    } -result 1

    test known-1.3 "the open window's mesh holds no PEC inside the IND marker" -body {
        set solve [dict get [known_solves] open]
        inductor_em::window [dict get $solve part] [dict get $solve mesh]
    } -match glob -result "*no PEC triangle inside the IND marker*"

    test known-1.4 "with the window closed again the turn falls out of the band" -body {
        in_band [known_error closed]
    } -result 0

    test known-1.5 "with the window closed again the read-back finds PEC inside the marker" -body {
        set solve [dict get [known_solves] closed]
        inductor_em::window [dict get $solve part] [dict get $solve mesh]
    } -returnCodes error -match glob -result "*PEC triangles inside the IND marker*"

    test known-1.6 "a mesh with no groups beside it fails the read-back" -body {
        set folder [scratch bare_mesh]
        file copy [dict get [known_solves] open mesh] $folder
        inductor_em::window [dict get [known_solves] open part] [file join $folder part.msh]
    } -returnCodes error -match glob -result "*cannot read the mesh groups*"

    # Palace's log: every driven solve's GMRES must have converged
    proc check_log {args} {
        variable python
        variable script
        exec $python $script log {*}$args 2>@1
    }

    # The committed excerpt, edited into a scratch copy
    proc edited_log {name script} {
        variable root
        set lines [split [inductor_em::Read [file join $root tests cases inductor_em palace_converged.log]] \n]
        set path [file join [scratch log_$name] palace.log]
        set channel [open $path w]
        puts -nonewline $channel [join [apply [list lines $script] $lines] \n]
        close $channel
        return $path
    }

    test log-1.1 "two converged driven solves pass, though the error estimate's PCG stops short" -body {
        check_log --log [edited_log good {set lines}]
    } -match glob -result "*every driven solve of * converged"

    test log-1.2 "a driven solve whose GMRES did not converge fails, naming its line" -body {
        check_log --log [edited_log unconverged {
            set at [lindex [lsearch -all $lines "GMRES solver converged*"] 1]
            lreplace $lines $at $at "GMRES solver did NOT converge in 20 iterations (avg. reduction factor: 8.912e-01)"
        }]
    } -returnCodes error -match glob -result "*palace.log line 36: GMRES solver did NOT converge in 20 iterations*"

    test log-1.3 "a step with no GMRES line, a log with no driven solve, and no log fail" -body {
        set short [edited_log short {
            set at [lindex [lsearch -all $lines "GMRES solver converged*"] 1]
            lreplace $lines $at $at
        }]
        set none [edited_log none {lsearch -all -inline -not -regexp $lines {^(It |GMRES)}}]
        list [catch {check_log --log $short} first] [string match "*holds 2 driven solves and 1 converged GMRES solves*" $first] \
            [catch {check_log --log $none} second] [string match "*holds no driven solve*" $second] \
            [catch {check_log --log [file join [scratch log_missing] palace.log]} third] [string match "*no Palace log*" $third]
    } -result {1 1 1 1 1 1}

    # Parts solved together
    # Two coils of 100 and 200 pH with k = +0.05, 10 fF from every pin to vss
    variable coupled {
import cmath
w = 2 * math.pi * 1e9
l1, l2, mutual = 100e-12, 200e-12, 0.05 * math.sqrt(100e-12 * 200e-12)
branch = invert([[1j * w * l1, 1j * w * mutual], [1j * w * mutual, 1j * w * l2]])
incidence = [[1, 0], [-1, 0], [0, 1], [0, -1]]
y = [[sum(incidence[a][p] * branch[p][q] * incidence[b][q] for p in range(2) for q in range(2))
      + (1j * w * 10e-15 if a == b else 0) for b in range(4)] for a in range(4)]
s = scattering_of(y)
    }

    test member-1.1 "two coils in one four-port give back their k, and its sign turns with one coil's pins" -body {
        variable coupled
        python "$coupled\nprint(round(coupling(s, \[0, 1\], \[2, 3\]), 4), round(coupling(s, \[0, 1\], \[3, 2\]), 4))"
    } -result {0.05 -0.05}

    # The open coil's pin capacitances still pass w^2 L C of 1e-4 through it,
    # which reaches the first coil through k, so the match is to 1e-5
    test member-1.2 "a member's own two-port with the other coil open is that coil with its pin capacitances" -body {
        variable coupled
        python "$coupled
own = admittance_of(member_ports(s, \[2, 3\]))
series = 1 / (1j * w * l2)
want = \[\[series + 1j * w * 10e-15, -series\], \[-series, series + 1j * w * 10e-15\]\]
print(max(abs(own\[a\]\[b\] / want\[a\]\[b\] - 1) for a in range(2) for b in range(2)) < 1e-5)"
    } -result True

    test member-1.3 "a part turned by 90 degrees moves its pins' side with it, and 45 degrees fails" -body {
        variable root
        set folder [scratch compose]
        set part [file join $folder part.json]
        set channel [open $part w]
        puts $channel {{"name": "lx", "cell": "bitra_lx", "w": 8, "s": 2.1, "d": 50, "turns": 1,
            "pins": [{"layer": "topmetal2", "box": [-9.05, -1, -1.05, 1], "node": "a"},
                     {"layer": "topmetal2", "box": [1.05, -1, 9.05, 1], "node": "b"}],
            "shapes": {"topmetal2": [[[-9.05, -1], [9.05, -1], [9.05, 20], [-9.05, 20]]], "ind": []}}}
        close $channel
        set turned [python "group = compose('g', \[('lx', '$part', 100.0, 50.0, 90)\])
print(group\['pins'\]\[0\]\['side'\], group\['pins'\]\[0\]\['box'\], group\['members'\]\[0\]\['pins'\])"]
        list $turned [catch {python "compose('g', \[('lx', '$part', 0.0, 0.0, 45)\])"} message] \
            [string match "*45 degrees*" $message]
    } -result {{right [99.0, 40.95, 101.0, 48.95] [0, 1]} 1 1}

    test member-1.4 "a group's record states each member's place and drawing, which the floor plan's reader takes" -body {
        variable root
        set folder [scratch places]
        set part [file join $folder part.json]
        set channel [open $part w]
        puts $channel {{"name": "lx", "cell": "bitra_lx", "w": 8, "s": 2.1, "d": 50, "turns": 1, "lead": 25,
            "pins": [{"layer": "topmetal2", "box": [-9.05, -1, -1.05, 1], "node": "a"},
                     {"layer": "topmetal2", "box": [1.05, -1, 9.05, 1], "node": "b"}],
            "shapes": {"topmetal2": [[[-9.05, -1], [9.05, -1], [9.05, 20], [-9.05, 20]]], "ind": []}}}
        close $channel
        python "for line in place_lines(compose('g', \[('lx', '$part', 217.0, 267.05, 90)\])): print(line)"
    } -result {! place lx at 217 267.05 turned 90, drawn w 8 s 2.1 d 50 turns 1 lead 25}

    # The coarse and the fine solve of one pair
    proc mesh_copy {name {edit {}}} {
        variable root
        set folder [scratch $name]
        foreach group {lb_ld1 lb_ld1_fine} {
            set channel [open [file join $root circuits inductor_groups $group.s4p] r]
            set text [read $channel]
            close $channel
            if {$group eq "lb_ld1_fine"} {
                set text [string map $edit $text]
            }
            set channel [open [file join $folder $group.s4p] w]
            puts -nonewline $channel $text
            close $channel
        }
        return $folder
    }

    proc solver_k {group ghz} {
        variable root
        set channel [open [file join $root circuits inductor_groups $group lb.s2p] r]
        set text [read $channel]
        close $channel
        regexp "(\\S+) at $ghz GHz" $text -> k
        return $k
    }

    test mesh-1.1 "the mesh record gives the coarse mesh's error on k against the solver's own k of both solves" -body {
        inductor_em::groups [file join $root build inductors]
        set folder [mesh_copy mesh]
        inductor_em::mesh_record $folder
        set channel [open [file join $folder mesh.txt] r]
        set line [lsearch -inline [split [read $channel] \n] "  40 *"]
        close $channel
        lassign $line ghz coarse fine error
        set expected [expr {([solver_k lb_ld1 40] / [solver_k lb_ld1_fine 40] - 1) * 100}]
        list [expr {abs($coarse - [solver_k lb_ld1 40]) < 2e-6}] [expr {abs($fine - [solver_k lb_ld1_fine 40]) < 2e-6}] \
            [expr {abs([string trimright $error %] - $expected) < 0.5}] [expr {$coarse < 0}]
    } -result {1 1 1 1}

    test mesh-1.2 "a fine solve at another place than the coarse one, or none, fails the mesh record" -body {
        set moved [mesh_copy mesh_moved {"place lb at 217 287.05" "place lb at 217 267.05"}]
        set missing [mesh_copy mesh_missing]
        file delete [file join $missing lb_ld1_fine.s4p]
        list [catch {inductor_em::mesh_record $moved} first] [string match "*place lb apart*" $first] \
            [catch {inductor_em::mesh_record $missing} second] [string match "*lb_ld1_fine.s4p is not readable*" $second]
    } -result {1 1 1 1}

    # Split solves and the record
    proc touchstone {path cpu rows} {
        set channel [open $path w]
        puts $channel "! part lx cell bitra_lx w 8.0 s 2.1 d 50.0 turns 1 lead 0\n! mesh 100 tetrahedra, size 4.0 um"
        puts $channel "! cpu $cpu s palace, 2.0 s mesh, peak [expr {int($cpu)}] MB\n# GHz S RI R 50"
        puts -nonewline $channel $rows
        close $channel
    }

    test merge-1.1 "two runs of a solve merge in frequency order, their CPU summed and the peak the larger" -body {
        set folder [scratch merge]
        touchstone [file join $folder a.s2p] 10.0 "1 1 0 0 0 0 0 1 0\n40 4 0 0 0 0 0 4 0\n"
        touchstone [file join $folder b.s2p] 30.0 "20 2 0 0 0 0 0 2 0\n"
        inductor_em::merge [file join $folder all.s2p] [list [file join $folder a.s2p] [file join $folder b.s2p]]
        set channel [open [file join $folder all.s2p] r]
        set lines [split [string trim [read $channel]] \n]
        close $channel
        list [lsearch -inline $lines "! cpu*"] [lmap line [lrange $lines end-2 end] {lindex $line 0}]
    } -result {{! cpu 40.0 s palace, 4.0 s mesh, peak 30 MB, in 2 runs} {1 20 40}}

    test merge-1.2 "a four-port's matrix rows stay with their frequency" -body {
        set folder [scratch merge4]
        touchstone [file join $folder a.s4p] 1.0 "40 4 0\n  4 1\n  4 2\n  4 3\n"
        touchstone [file join $folder b.s4p] 1.0 "1 1 0\n  1 1\n  1 2\n  1 3\n"
        inductor_em::merge [file join $folder all.s4p] [list [file join $folder a.s4p] [file join $folder b.s4p]]
        set channel [open [file join $folder all.s4p] r]
        set rows [lsearch -all -inline -not -regexp [split [string trim [read $channel]] \n] {^[!#]}]
        close $channel
        lmap row $rows {lrange $row 0 1}
    } -result {{1 1} {1 1} {1 2} {1 3} {40 4} {4 1} {4 2} {4 3}}

    test merge-1.4 "a member's k from each run of a split group solve is stated at every frequency, in order" -body {
        set folder [scratch merge_k]
        foreach {name ghz k} {a 40 +0.002989 b 1 +0.003368} {
            set path [file join $folder $name.s2p]
            touchstone $path 1.0 "$ghz 1 0 0 0 0 0 1 0\n"
            set lines [split [inductor_em::Read $path] \n]
            inductor_em::Write $path [join [linsert $lines 1 "! k of l2 and le, each from its first pin to its second: $k at $ghz GHz"] \n]
        }
        inductor_em::merge [file join $folder all.s2p] [list [file join $folder a.s2p] [file join $folder b.s2p]]
        lsearch -all -inline [split [inductor_em::Read [file join $folder all.s2p]] \n] "! k of *"
    } -result {{! k of l2 and le, each from its first pin to its second: +0.003368 at 1 GHz, +0.002989 at 40 GHz}}

    test merge-1.3 "runs that share a frequency, or a missing run, fail the merge" -body {
        set folder [scratch merge_bad]
        touchstone [file join $folder a.s2p] 1.0 "1 1 0 0 0 0 0 1 0\n"
        touchstone [file join $folder b.s2p] 1.0 "1 1 0 0 0 0 0 1 0\n"
        list [catch {inductor_em::merge [file join $folder all.s2p] [list [file join $folder a.s2p] [file join $folder b.s2p]]} shared] \
            [string match "*share a frequency*" $shared] \
            [catch {inductor_em::merge [file join $folder all.s2p] [list [file join $folder a.s2p] [file join $folder c.s2p]]} missing] \
            [string match "*c.s2p is missing*" $missing] [file exists [file join $folder all.s2p]]
    } -result {1 1 1 1 0}

    test record-1.1 "a solve of another drawing than the table's is stale, and one of the same is not" -body {
        set folder [scratch stale]
        touchstone [file join $folder lx.s2p] 1.0 "1 1 0 0 0 0 0 1 0\n"
        set row [dict create kind pcell w 8 s 2.1 d 50 turns 1]
        list [inductor_em::Stale [file join $folder lx.s2p] $row] \
            [inductor_em::Stale [file join $folder lx.s2p] [dict replace $row d 46]]
    } -result {{} {the solve has d 50.0, the table 46}}

    # Guards
    # A plan with Le upright at (286, 299) and Lb turned by 90 degrees at
    # (217, 287.05), each with a guard given in the macro's frame
    proc guard_plan {} {
        set path [file join [scratch guard_plan] plan.txt]
        set channel [open $path w]
        puts $channel "macro 0 0 600 600\nblock core 262 258 286 401.5\nblock bias 430 440 521.1 533.4"
        puts $channel "block ctrl 152.3 0 246.8 94.5\nblock decap 91.1 0 152.3 61.2"
        puts $channel "part le 286 299 0 0\npart lb 217 287.05 90 45"
        puts $channel "guard le 306 298 308 372\nguard lb 200 380 240 384"
        close $channel
        return $path
    }

    proc strip_file {folder {guards {}}} {
        set path [file join $folder le.json]
        set channel [open $path w]
        puts $channel [inductor_em::strip_part le 8.0 40]
        close $channel
        if {[llength $guards]} {
            variable python
            variable script
            set options {}
            foreach box $guards {
                lappend options --box {*}$box
            }
            exec $python $script guard --part $path --out [file join $folder guarded.json] {*}$options 2>@1
            return [file join $folder guarded.json]
        }
        return $path
    }

    test guard-1.1 "a guard in the macro's frame turns back into each part's own frame" -body {
        set plan [guard_plan]
        list [inductor_em::own_guards $plan le] [inductor_em::own_guards $plan lb]
    } -result {{{20.0 -1.0 22.0 73.0}} {{92.95 -23.0 96.95 17.0}}}

    test guard-1.2 "a part with no guard in the plan has none, and a part that the plan does not place fails" -body {
        set plan [guard_plan]
        list [inductor_em::own_guards $plan lsh] [catch {inductor_em::place $plan lsh} message] $message
    } -match glob -result {{} 1 {*places no part lsh*}}

    test guard-1.3 "a guarded part placed in a group gives back the plan's box, and its record line names its part" -body {
        set folder [scratch guard_compose]
        set part [strip_file $folder {{92.95 -23.0 96.95 17.0}}]
        python "group = compose('g', \[('le', '$part', 217.0, 287.05, 90)\])
print(group\['members'\]\[0\]\['guards'\], group\['shapes'\]\['guard'\]\[0\]\[0\])
for line in place_lines(group): print(line)"
    } -result {[[200.0, 380.0, 240.0, 384.0]] [240.0, 380.0]
! place le at 217 287.05 turned 90, drawn w 8 s 0 d 0 turns 0 lead 0
! guard of le at 200 380 240 384}

    test guard-1.4 "a lone part's record states its guards in its own frame, and a guard must be mirrored for a half solve" -body {
        set folder [scratch guard_lone]
        set part [strip_file $folder {{20 -1 22 41} {-30 0 -26 10}}]
        python "print(guard_lines(read_json('$part', 'part')))
part = {'pins': \[{'box': \[-3, -1, -1, 1\]}, {'box': \[1, -1, 3, 1\]}\], 'shapes': {'topmetal2': \[\[\[-3, -1\], \[3, -1\], \[3, 5\], \[-3, 5\]\]\]}}
right = \[\[10, 0\], \[12, 0\], \[12, 5\], \[10, 5\]\]
left = \[\[-12, 0\], \[-10, 0\], \[-10, 5\], \[-12, 5\]\]
print(symmetric(part), symmetric(dict(part, shapes=dict(part\['shapes'\], guard=\[right\]))),
      symmetric(dict(part, shapes=dict(part\['shapes'\], guard=\[right, left\]))))"
    } -result {["! guard at 20 -1 22 41, the part's frame", "! guard at -30 0 -26 10, the part's frame"]
True False True}

    test guard-1.5 "an empty guard, a second set of guards or a guard that is no rectangle fails" -body {
        set folder [scratch guard_bad]
        set part [strip_file $folder {{20 -1 22 41}}]
        set messages {}
        lappend messages [catch {strip_file $folder {{22 -1 20 41}}} message] [string match "*is empty*" $message]
        lappend messages [catch {exec $::bitra_inductor_em_test::python $::bitra_inductor_em_test::script guard \
            --part $part --out [file join $folder again.json] --box 30 0 32 10 2>@1} message] \
            [string match "*has its guards already*" $message]
        lappend messages [catch {python "guard_boxes({'name': 'le', 'shapes': {'guard': \[\[\[0, 0\], \[4, 0\], \[2, 9\]\]\]}})"} message] \
            [string match "*is no rectangle*" $message]
    } -result {1 1 1 1 1 1}

    test guard-1.6 "a lone solve is stale without the plan's guard, with another, and current with the same" -body {
        set folder [scratch guard_stale]
        set path [file join $folder le.s2p]
        set row [dict create kind pcell w 8 s 2.1 d 50 turns 1]
        set verdicts {}
        foreach header {{} {"! guard at 20 -1 22 73, the part's frame"} {"! guard at 20 -1 22 41, the part's frame"}} {
            touchstone $path 1.0 "1 1 0 0 0 0 0 1 0\n"
            set text [inductor_em::Read $path]
            set lines [split $text \n]
            inductor_em::Write $path [join [linsert $lines 2 {*}$header] \n]
            lappend verdicts [inductor_em::Stale $path $row {{20.0 -1.0 22.0 73.0}}]
        }
        return $verdicts
    } -result {{the solve has no guard, the floor plan a guard at (20.00, -1.00) to (22.00, 73.00)} {} {the solve has a guard at (20.00, -1.00) to (22.00, 41.00), the floor plan a guard at (20.00, -1.00) to (22.00, 73.00)}}

    # The guard's walls are PEC in the mesh, and a strip without one has no
    # PEC there
    test guard-1.7 "the mesh of a guarded strip holds PEC over the plane within the guard's box, and the bare strip none" -body {
        set folder [scratch guard_mesh]
        set stack [inductor_em::Stack $folder]
        set counts {}
        foreach part [list [strip_file $folder] [strip_file $folder {{20 -1 24 41}}]] {
            lappend counts [python "import gmsh
args = parse_args(\['--part', 'x', '--stack', 'x', '--out', 'x', '--touchstone', 'x', '--freqs', '40', '--size', '12', '--edge', '6', '--growth', '0.6'\])
args.half = False
part = read_json('$part', 'part')
stack = read_json('$stack', 'stack')
gmsh.initialize(\['gmsh', '-nt', '1'\])
gmsh.option.setNumber('General.Terminal', 0)
groups = build(args, part, stack, '[file join $folder part.msh]')
gmsh.merge('[file join $folder part.msh]')
tags, points, _ = gmsh.model.mesh.getNodes()
where = {tag: points\[3 * index:3 * index + 3\] for index, tag in enumerate(tags)}
walls = 0
for entity in gmsh.model.getEntitiesForPhysicalGroup(2, groups\['pec'\]):
    types, _, nodes = gmsh.model.mesh.getElements(2, entity)
    for corners in nodes:
        for first in range(0, len(corners), 3):
            x, y, z = (sum(where\[corners\[first + k\]\]\[axis\] for k in range(3)) / 3 for axis in range(3))
            walls += 20 <= x <= 24 and -1 <= y <= 41 and z > stack\['plane'\] + 0.5
gmsh.finalize()
print(groups\['guards'\], walls > 0)"]
        }
        return $counts
    } -result {{0 False} {1 True}}

    # Coarse solve of the smallest part at 40 GHz, against its recorded solve
    test solve-1.1 "l2 on a coarse mesh lands within 10 % in L_eff and 15 % in Cp of its solve" -body {
        variable root
        variable python
        set folder [scratch l2]
        set table [file join $folder parts.txt]
        set channel [open $inductor_em::parts r]
        set row [lsearch -inline -regexp [split [read $channel] \n] {^l2\s}]
        close $channel
        set channel [open $table w]
        puts $channel $row
        close $channel
        exec env KLAYOUT_PATH=[file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout] \
            {*}[auto_execok klayout] -zz -rd table=$table -rd folder=$folder \
            -r [file join $root layout inductors.py] 2>@1
        set stack [inductor_em::Stack $folder]
        lassign [inductor_em::job l2 [file join $folder l2.json] $stack [file join $folder solve] \
            [file join $folder l2.s2p] 40 {--size 8 --edge 5 --growth 0.5}] name command
        set output [exec {*}$command 2>@1]
        puts "inductor_em [string trim $output]"
        set coarse [inductor_em::Spot [file join $folder l2.s2p]]
        set solve [bitra::inductor::read_solve [file join $root circuits inductor_solves l2.s2p]]
        set recorded [bitra::inductor::solve_figures [dict get $solve freqs] [bitra::inductor::admittances $solve]]
        set l_off [expr {[dict get $coarse l_eff] / [dict get $recorded l_eff] - 1}]
        set c_off [expr {[dict get $coarse cp] / [dict get $recorded cp] - 1}]
        puts [format "inductor_em coarse l2 at 40 GHz: L_eff %.2f pH (%+.1f %%), Cp %.2f fF (%+.1f %%)" \
            [expr {[dict get $coarse l_eff] * 1e12}] [expr {$l_off * 100}] [expr {[dict get $coarse cp] * 1e15}] \
            [expr {$c_off * 100}]]
        expr {abs($l_off) < 0.10 && abs($c_off) < 0.15}
    } -result 1

    test solve-1.2 "a garbled part file stops the solver" -body {
        set folder [scratch garbled]
        set part [file join $folder part.json]
        set channel [open $part w]
        puts $channel "\{\"name\": \"l2\", \"pins\": \["
        close $channel
        set stack [inductor_em::Stack $folder]
        lassign [inductor_em::job l2 $part $stack [file join $folder solve] [file join $folder l2.s2p] 40 {}] name command
        list [catch {exec {*}$command 2>@1} message] [string match "*cannot read the part*" $message] \
            [file exists [file join $folder l2.s2p]]
    } -result {1 1 0}

    catch {file delete -force [file join [temporaryDirectory] inductor_em]}
    cleanupTests
}
namespace delete ::bitra_inductor_em_test
