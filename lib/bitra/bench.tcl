# Shared parts of the BITRA command benches

package require Tcl 8.6
package require bitra::measure 1.0
package provide bitra::bench 1.0

namespace eval bitra::bench {
    namespace export env root run deck_head kit_head spiceinit fixture code_sources ac_search noise_figure

    variable codes 16
    variable cpu ""
    # macro: bitra with the controller's buffers; core: bitra_core alone;
    # drawn: the drawn bitra_macro with its own controller
    variable target macro
    variable here [file dirname [file normalize [info script]]]
}

proc bitra::bench::Fail {message} {
    return -code error -errorcode {BITRA BENCH} "bitra::bench: $message"
}

proc bitra::bench::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        Fail "$name is not set; run this bench through signoff, which sets it"
    }
    return $::env($name)
}

proc bitra::bench::root {} {
    variable here
    file dirname [file dirname $here]
}

# ngspice in batch mode
# A run that exits non-zero, or whose log holds an error line, is a failed
# simulation: its numbers are never used. start launches one run in the
# background and finish waits for it, so a bench can run several decks side
# by side, each ngspice on one thread.

proc bitra::bench::run {deck log} {
    finish [start $deck $log]
}

proc bitra::bench::start {deck log} {
    set folder [file dirname [file normalize $deck]]
    set name [file tail $deck]
    set timing [file join $folder [file rootname $name].cpu]
    file delete $timing
    set script "cd [list $folder] && /usr/bin/time -f '%U %S' -o [list $timing] ngspice -b [list $name] > [list [file normalize $log]] 2>&1; echo \$?"
    set channel [open [list | sh -c $script] r]
    dict create channel $channel deck $deck log $log timing $timing
}

proc bitra::bench::finish {job} {
    variable cpu
    dict with job {}
    set status [string trim [read $channel]]
    if {[catch {close $channel} message]} {
        Fail "ngspice could not be run on $deck: $message"
    }
    if {$status ne "0"} {
        Fail "ngspice failed on $deck (exit status $status): [Tail $log]"
    }
    set cpu [CpuTime $timing $deck]
    set text [Read $log]
    Check $text $log
    return $text
}

# User and system CPU of one ngspice run, as /usr/bin/time wrote them
proc bitra::bench::CpuTime {timing deck} {
    if {[catch {
        set timer [open $timing r]
        lassign [read $timer] user system
        close $timer
        set total [expr {$user + $system}]
    }]} {
        Fail "no CPU time was recorded for $deck (/usr/bin/time is needed)"
    }
    return $total
}

# Tcl's regexp has \y for a word boundary (\b is a backspace)
proc bitra::bench::Check {text log} {
    foreach pattern {
        {(?m)^\s*(Error|ERROR|Fatal|FATAL)\y}
        {(?m)^\s*error:}
        {simulation\(s\) aborted}
        {Timestep too small}
        {(?m)^Undefined parameter}
        {Unable to open}
        {(?m)^Too (few|many) parameters}
        {(?m)^Warning: .*failed}
        {no such command}
        {PPerror}
        {(?m)^Warning from checkvalid}
    } {
        if {[regexp -indices -- $pattern $text span]} {
            set first [expr {[string last \n $text [lindex $span 0]] + 1}]
            set last [string first \n $text [lindex $span 0]]
            if {$last < 0} {
                set last [string length $text]
            }
            Fail "ngspice reported '[string trim [string range $text $first $last-1]]' in $log"
        }
    }
}

# ngspice in pipe mode
# A session loads its deck once and then takes commands, so a bench can read
# results and decide the next step without a second parse. Each step ends
# with an echo of a marker, and the step's output is the text up to the
# marker's own line. Every line goes to the log, which is checked as a batch
# run's is. A session that ends before its marker has failed.

proc bitra::bench::open_session {deck log} {
    set folder [file dirname [file normalize $deck]]
    set timing [file join $folder [file rootname [file tail $deck]].cpu]
    file delete $timing
    set script "cd [list $folder] && exec /usr/bin/time -f '%U %S' -o [list $timing] ngspice -p [list [file tail $deck]] 2>&1"
    set channel [open [list | sh -c $script] r+]
    fconfigure $channel -buffering line
    set record [open $log w]
    dict create channel $channel record $record deck $deck log $log timing $timing steps 0
}

# Sends one step of commands and returns its output
proc bitra::bench::step {sessionName commands} {
    upvar 1 $sessionName session
    dict with session {}
    dict incr session steps
    set marker "bitra step [dict get $session steps] done"
    foreach command [list {*}$commands "echo $marker"] {
        puts $channel $command
    }
    set lines {}
    while {1} {
        if {[gets $channel line] < 0} {
            End $session
            Fail "ngspice ended before step [dict get $session steps] of $deck was done: [Tail $log]"
        }
        puts $record $line
        if {$line eq $marker} {
            break
        }
        lappend lines $line
    }
    flush $record
    set text [join $lines \n]
    if {[catch {Check $text $log} message]} {
        End $session
        return -code error -errorcode {BITRA BENCH} $message
    }
    return $text
}

# Ends a session and returns its whole log; the CPU time goes to cpu
proc bitra::bench::close_session {sessionName} {
    variable cpu
    upvar 1 $sessionName session
    dict with session {}
    puts $channel quit
    flush $channel
    while {[gets $channel line] >= 0} {
        puts $record $line
    }
    close $record
    if {[catch {close $channel} message]} {
        Fail "ngspice failed on $deck: $message"
    }
    set cpu [CpuTime $timing $deck]
    set text [Read $log]
    Check $text $log
    return $text
}

proc bitra::bench::End {session} {
    dict with session {}
    catch {close $record}
    catch {close $channel}
}

proc bitra::bench::Read {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc bitra::bench::Tail {path} {
    if {![file exists $path]} {
        return "no log"
    }
    join [lrange [split [string trim [Read $path]] \n] end-5 end] " | "
}

proc bitra::bench::Write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Deck head
# signoff's header carries the models, temperature, seed and corner
# parameters; its netlist carries the listed cells (bitra_core, bitra_bias and
# the kit buffers). The top level and the driver subcircuit come from the
# project's own files.

proc bitra::bench::deck_head {title} {
    variable target
    set root [root]
    set lines [list "* $title" \
        ".include \"[env SIGNOFF_HEADER]\"" \
        ".include \"[routed_netlist]\"" \
        ".include \"$root/circuits/bitra.spice\""]
    # The drawn macro holds its own bias and drivers
    if {$target eq "core"} {
        lappend lines ".include \"$root/circuits/bias.spice\""
    } elseif {$target ne "drawn"} {
        lappend lines ".include \"$root/circuits/ctrl_io.spice\""
    }
    return $lines
}

# Routed netlist
# The extraction holds capacitance only, so the drawn routes' series L and R
# from the layout's route table go into signoff's netlist of bitra_core before
# any deck includes it. The segments stay in routes for the bench logs.

namespace eval bitra::bench {
    variable routes {}

    # The filter's path at code 0, Q2's collector to Q3's base: each net
    # and the node that it runs to
    variable filter_path {c2 cpf p1 cpf p2 cpf b cpf}
}

proc bitra::bench::route_table {} {
    file join [root] build layout routes.txt
}

# A bench may start ngspice on one deck and then write the next, so the
# netlist is written beside its final name and renamed over it, and a run
# that is still reading the old file keeps it whole.
proc bitra::bench::routed_netlist {} {
    variable routes
    variable target
    package require bitra::routes 1.0
    set routed [file join [env SIGNOFF_DIR] routed.spice]
    set fresh $routed.[pid].new
    if {$target eq "drawn"} {
        set routes [bitra::routes::route_netlist [env SIGNOFF_NETLIST] [route_table] $fresh "" \
            bitra_macro [core_ports] xcore_]
        set text [drop_dummies [Read $fresh]]
        set end [string last "\n.ends" $text]
        if {$end < 0} {
            Fail "the routed netlist $fresh has no .ends"
        }
        set keepers [join [list "* Keepers of the register's word" {*}[register_keepers $text]] \n]
        Write $fresh "[string range $text 0 $end]$keepers[string range $text $end end]"
    } else {
        set routes [bitra::routes::route_netlist [env SIGNOFF_NETLIST] [route_table] $fresh]
    }
    file rename -force $fresh $routed
    return $routed
}

# In the drawn macro each port of the core instance xcore sits on a net of
# the macro's schematic, and the core's inner nets carry the prefix xcore_.
proc bitra::bench::core_ports {} {
    package require bitra::register 1.0
    set subckts [bitra::register::read_subckts [Read [file join [root] circuits bitra_macro.spice]]]
    set ports [dict create]
    foreach instance [dict get $subckts bitra_macro instances] {
        lassign $instance name nets cell
        if {$name eq "xcore"} {
            set core [bitra::register::read_subckts [Read [file join [root] circuits bitra_core.spice]]]
            foreach port [dict get $core bitra_core ports] net $nets {
                dict set ports $port $net
            }
            return $ports
        }
    }
    Fail "circuits/bitra_macro.spice holds no core instance xcore"
}

# Keepers that store .param code and det in the drawn macro's register, and
# hold its other flip-flops at 0
proc bitra::bench::register_keepers {netlist} {
    set flops [word_flops]
    set idle [bitra::register::idle_flops [Read [file join [root] circuits bitra_macro.spice]] $flops]
    concat [bitra::register::keepers $flops vdig vss $netlist] [bitra::register::idle_keepers $idle vss $netlist]
}

proc bitra::bench::word_flops {} {
    package require bitra::register 1.0
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    bitra::register::word_flops [Read [file join [root] circuits bitra_macro.spice]] [Read $kit]
}

# An npn13G2 with all four terminals on one net carries no current at any
# bias, but with one in the circuit ngspice's direct iteration fails even from
# exact nodesets (a lone dummy needs gmin stepping), so the macro's decks
# leave such dummies out.
proc bitra::bench::drop_dummies {text} {
    set cards {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $cards]} {
            lset cards end [list {*}[lindex $cards end] $line]
        } else {
            lappend cards [list $line]
        }
    }
    set kept {}
    foreach card $cards {
        set words [regexp -all -inline {\S+} [string map {\n+ " "} [join $card \n]]]
        set nets [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
        if {![string match -nocase x* [lindex $words 0]] || [llength $nets] != 5
                || ![string equal -nocase [lindex $nets end] npn13g2]
                || [llength [lsort -unique [lrange $nets 0 3]]] != 1} {
            lappend kept {*}$card
        }
    }
    join $kept \n
}

# Log lines of the routes: every segment, and the sums of L and R on the
# filter's path from Q2's collector through both fixed Cp to Q3's base, the
# path that carries nearly all of the filter's current at code 0
# Series L (H), R at the routes' frequency and R at DC (ohm) of the
# filter's path at code 0 through the given route segments
proc bitra::bench::path_sum {segments} {
    variable filter_path
    set inductance 0.0
    set resistance 0.0
    set direct 0.0
    foreach {net node} $filter_path {
        foreach segment [bitra::routes::path $segments $net $node] {
            set inductance [expr {$inductance + [dict get $segment l]}]
            set resistance [expr {$resistance + [dict get $segment r]}]
            set direct [expr {$direct + [dict get $segment r_dc]}]
        }
    }
    list $inductance $resistance $direct
}

proc bitra::bench::route_log {} {
    variable routes
    set lines {}
    set ghz ""
    foreach segment $routes {
        dict with segment {
            set ghz [format %g [expr {$frequency / 1e9}]]
            lappend lines [format "# route %-12s %-7s to %-7s %s %6.2f um x %5.2f um  L %6.2f pH  R %6.3f ohm at %s GHz (%6.3f at DC)" \
                $net $from $to $layer $length $width [expr {$l * 1e12}] $r $ghz $r_dc]
        }
    }
    lassign [path_sum $routes] inductance resistance direct
    lappend lines [format "# route sum on the filter's path at code 0, Q2's collector to Q3's base: L %.2f pH, R %.3f ohm at %s GHz (%.3f ohm at DC)" \
        [expr {$inductance * 1e12}] $resistance $ghz $direct]
    return $lines
}

# Deck head for a run outside signoff (tests and port tables)
# It loads the kit at one corner itself, with the whole macro and the kit's
# standard cells, and points ngspice at a start-up file with the OSDI models.

# The kit's MOS models need psp103 (psp103_nqs for their rf variants, loaded
# to keep the log free of model warnings) and its poly resistors r3_cmc.
proc bitra::bench::spiceinit {folder} {
    set osdi $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
    set lines [list "set num_threads=1"]
    foreach model {psp103 psp103_nqs r3_cmc} {
        lappend lines "osdi $osdi/$model.osdi"
    }
    Write [file join $folder .spiceinit] [join $lines \n]
    set ::env(SPICE_USERINIT_DIR) $folder
}

# The corners of signoff/bitra.limits.toml for runs outside signoff:
# process, passive and HBT models, temperature, vdd and vdig
namespace eval bitra::bench {
    variable corners {
        typ       {tt typ typ  27 1.8  1.2}
        slow_cold {ss wcs wcs -40 1.71 1.08}
        slow_hot  {ss wcs wcs  85 1.71 1.08}
        fast_cold {ff bcs bcs -40 1.89 1.32}
    }
}

proc bitra::bench::corner_head {title folder corner} {
    variable corners
    if {![dict exists $corners $corner]} {
        Fail "unknown corner $corner"
    }
    kit_head "$title, $corner" $folder {*}[dict get $corners $corner]
}

proc bitra::bench::kit_head {title folder {process tt} {passive typ} {hbt typ} {temp 27} {vdd 1.8} {vdig 1.2}} {
    set kit $::env(PDK_ROOT)/ihp-sg13g2
    set models $kit/libs.tech/ngspice/models
    set root [root]
    spiceinit $folder
    list "* $title" \
        ".lib $models/cornerMOSlv.lib mos_$process" ".lib $models/cornerRES.lib res_$passive" \
        ".lib $models/cornerCAP.lib cap_$passive" ".lib $models/cornerHBT.lib hbt_$hbt" \
        ".temp $temp" ".param vdd=$vdd vdig=$vdig code=8" \
        ".include $kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" \
        ".include $root/circuits/bitra_core.spice" ".include $root/circuits/bias.spice" \
        ".include $root/circuits/bitra.spice" ".include $root/circuits/ctrl_io.spice"
}

# Supplies, reference, macro and trim drivers, and the code as DC levels

proc bitra::bench::fixture {} {
    list ".include \"[fixture_file]\"" {*}[pin_inductance]
}

proc bitra::bench::fixture_file {} {
    variable target
    set file fixture.spice
    if {$target eq "core"} {
        set file core_fixture.spice
    } elseif {$target eq "drawn"} {
        set file macro_fixture.spice
    }
    file join [root] benches $file
}

# The supply alone, for a bench that wires the blocks itself
proc bitra::bench::supply {} {
    list ".include \"[root]/benches/supply.spice\"" {*}[pin_inductance]
}

# supply.spice feeds vdd through lpin, 100 pH unless a run sets it
# (signoff sim ... --at lpin=300p), in which case the run's value is stated
# again after the fixture's own.
proc bitra::bench::pin_inductance {} {
    if {[info exists ::env(SIGNOFF_LPIN)]} {
        return [list ".param lpin=$::env(SIGNOFF_LPIN)"]
    }
    return {}
}

proc bitra::bench::code_sources {} {
    list ".include \"[root]/benches/code.spice\""
}

# Inductor couplings
# ngspice refuses a K line inside a subcircuit that names another
# subcircuit's inductor, so every pair of drawn parts couples through a K
# line at the deck's top level that names both inductors flattened
# (l.xdut.xinput.xlb.lind). The names are found by walking the bench's own
# netlists from the top, and a part that the walk cannot place once stops
# the bench.

namespace eval bitra::bench {
    variable coupling_table circuits/inductor_couplings.txt
}

proc bitra::bench::coupling_lines {{table ""} {netlists ""}} {
    variable coupling_table
    if {$table eq ""} {
        set table [file join [root] $coupling_table]
    }
    if {$netlists eq ""} {
        set netlists [list [fixture_file] [file join [root] circuits bitra.spice]]
    }
    set scopes [netlist_scopes $netlists]
    set placed [part_paths $scopes]
    set lines [list "* Inductor couplings of $table"]
    foreach pair [read_couplings $table] {
        lassign $pair first second k
        lappend lines [format "k_%s_%s %s %s %.6g" $first $second [part_inductor $scopes $placed $first] \
            [part_inductor $scopes $placed $second] $k]
    }
    return $lines
}

# Pairs {first second k} of a coupling table, whose first line names its
# generator
proc bitra::bench::read_couplings {path} {
    if {![file readable $path]} {
        Fail "the coupling table $path is not readable"
    }
    set lines [split [Read $path] \n]
    if {![string match "# Generated by *" [lindex $lines 0]]} {
        Fail "$path does not begin by naming its generator, so it is no coupling table"
    }
    set pairs {}
    set keys {}
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} [regsub {#.*$} $line ""]]
        if {![llength $words]} {
            continue
        }
        lassign $words first second k
        if {[llength $words] != 3 || ![regexp {^[a-z]\w*$} $first] || ![regexp {^[a-z]\w*$} $second]
                || $first eq $second || ![string is double -strict $k] || abs($k) >= 1.0} {
            Fail "$path line $number is no two parts and a coupling factor between -1 and 1: [string trim $line]"
        }
        set key [lsort [list $first $second]]
        if {$key in $keys} {
            Fail "$path line $number couples $first and $second a second time"
        }
        lappend keys $key
        lappend pairs [list $first $second $k]
    }
    return $pairs
}

# Instances ({name cell}) and inductors of every subcircuit of the files
# and of what they include, with "" for the top level
proc bitra::bench::netlist_scopes {paths} {
    set scopes [dict create "" {instances {} inductors {}}]
    set seen {}
    while {[llength $paths]} {
        set paths [lassign $paths path]
        set path [file normalize $path]
        if {$path in $seen} {
            continue
        }
        lappend seen $path
        if {![file readable $path]} {
            Fail "the netlist $path is not readable"
        }
        set scope ""
        set control 0
        foreach line [split [regsub -all {\n\s*\+} [Read $path] " "] \n] {
            set words [regexp -all -inline {\S+} $line]
            set head [string tolower [lindex $words 0]]
            if {$control || $head eq "" || [string index $head 0] eq "*"} {
                set control [expr {$control && $head ne ".endc"}]
                continue
            }
            switch -glob -- $head {
                .control {
                    set control 1
                }
                .include - .inc {
                    lappend paths [file join [file dirname $path] [string trim [lindex $words 1] {"'}]]
                }
                .subckt {
                    set scope [string tolower [lindex $words 1]]
                    if {[dict exists $scopes $scope]} {
                        Fail "$path defines $scope a second time"
                    }
                    dict set scopes $scope {instances {} inductors {}}
                }
                .ends {
                    set scope ""
                }
                x* {
                    set nodes [lmap word [lrange $words 1 end] {
                        expr {[string first = $word] >= 0 || [string tolower $word] eq "params:" ? [continue] : [string tolower $word]}
                    }]
                    dict with scopes $scope {
                        lappend instances [list $head [lindex $nodes end]]
                    }
                }
                l* {
                    dict with scopes $scope {
                        lappend inductors $head
                    }
                }
            }
        }
    }
    return $scopes
}

# Instance paths from the top to every placed bitra_part_NAME, by NAME
proc bitra::bench::part_paths {scopes} {
    set found [dict create]
    set pending [list {"" {}}]
    while {[llength $pending]} {
        set pending [lassign $pending entry]
        lassign $entry scope path
        if {[llength $path] > 16} {
            Fail "the netlists nest more than 16 deep at [join $path .]"
        }
        foreach instance [dict get $scopes $scope instances] {
            lassign $instance name cell
            if {![dict exists $scopes $cell]} {
                continue
            }
            set inner [list {*}$path $name]
            if {[regexp {^bitra_part_(\w+)$} $cell -> part]} {
                dict lappend found $part $inner
            }
            lappend pending [list $cell $inner]
        }
    }
    return $found
}

# Flattened name of a part's one inductor
proc bitra::bench::part_inductor {scopes placed part} {
    set cell bitra_part_$part
    set count [expr {[dict exists $placed $part] ? [llength [dict get $placed $part]] : 0}]
    if {$count != 1} {
        Fail "the bench's netlists place $cell $count times, not once, so its coupling cannot be entered"
    }
    set inductors [dict get $scopes $cell inductors]
    if {[llength $inductors] != 1} {
        Fail "$cell holds [llength $inductors] inductors, not one"
    }
    return "l.[join [lindex [dict get $placed $part] 0] .].[lindex $inductors 0]"
}

# The switch lines of the drawn macro at each code's operating point, from
# the operating point that keepopinfo keeps beside the sweep: the word that
# the register holds must be the one written
namespace eval bitra::bench {
    variable word_lines {t0 t1 t2 t3 det_en}
}

proc bitra::bench::word_probe {name {extra {}}} {
    variable word_lines
    set vectors [lmap line $word_lines {string cat "v(xdut.$line)"}]
    list [join [list wrdata $name.data v(vdig) {*}$vectors {*}$extra]]
}

proc bitra::bench::check_word {folder name det code} {
    variable word_lines
    set table [bitra::measure::read_table [file join $folder $name.data]]
    set supply [lindex [bitra::measure::column $table v(vdig)] 0]
    set expected [list {*}[lmap bit {0 1 2 3} {expr {($code >> $bit) & 1}}] $det]
    foreach line $word_lines bit $expected {
        set level [expr {[lindex [bitra::measure::column $table v(xdut.$line)] 0] / $supply}]
        if {($bit && $level < 0.8) || (!$bit && $level > 0.2)} {
            Fail [format "at code %d with det %d, %s sits at %.2f of vdig, not at %d" $code $det $line $level $bit]
        }
    }
}

# The start elements' check node, from the same file as the word: at 1 V
# unless a start element stayed closed past the first iteration
proc bitra::bench::check_start {folder name} {
    set table [bitra::measure::read_table [file join $folder $name.data]]
    set level [lindex [bitra::measure::column $table v(start_check)] 0]
    if {!($level > 0.999 && $level < 1.001)} {
        Fail [format "in %s the start elements' check node sits at %g V, not 1 V, so a start element held its node" $name $level]
    }
}

# Search over the codes
# One S-parameter sweep a code and detector state from 30 to 50 GHz in
# 0.1 GHz steps, after an operating point at code 8 with the detector off that
# gives the stage currents. Returns a dict: freqs (GHz), currents (mA of
# stage 1 and stage 2), and for each state (0 off, 1 on) and code its S21 (dB)
# and S11 (dB) lists.

proc bitra::bench::ac_search {folder} {
    variable codes
    set lines [deck_head "BITRA code search"]
    lappend lines ".param code=8" {*}[fixture] {*}[code_sources] \
        "vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50" \
        "vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50" \
        ".control" "set wr_singlescale" "set wr_vecnames" \
        "op" "let stage1 = -1e3 * l.xdut.xinput.xld1.lind#branch" \
        "let stage2 = -1e3 * l.xdut.xoutput.xld2.lind#branch" \
        "wrdata currents.data stage1 stage2" "destroy all"
    foreach det {0 1} {
        lappend lines "alterparam det = $det"
        for {set code 0} {$code < $codes} {incr code} {
            lappend lines "alterparam code = $code" "reset" "sp lin 201 30e9 50e9" \
                "let s21db = db(s_2_1)" "let s11db = db(s_1_1)" \
                "wrdata search_${det}_$code.data s21db s11db" "destroy all"
        }
    }
    lappend lines ".endc" ".end"
    Write [file join $folder search.sp] [join $lines \n]
    run [file join $folder search.sp] [file join $folder search.log]

    set currents [bitra::measure::read_table [file join $folder currents.data]]
    set result [dict create currents [list [bitra::measure::column $currents stage1] \
        [bitra::measure::column $currents stage2]]]
    foreach det {0 1} {
        for {set code 0} {$code < $codes} {incr code} {
            set table [bitra::measure::read_table [file join $folder search_${det}_$code.data]]
            set freqs {}
            foreach hertz [bitra::measure::column $table frequency] {
                lappend freqs [expr {$hertz / 1e9}]
            }
            dict set result freqs $freqs
            dict set result s21 $det $code [bitra::measure::column $table s21db]
            dict set result s11 $det $code [bitra::measure::column $table s11db]
        }
    }
    return $result
}

# Per-code figures of one detector state: S21 at 40 GHz, centre and its S21

proc bitra::bench::code_figures {search det} {
    variable codes
    set figures [dict create]
    for {set code 0} {$code < $codes} {incr code} {
        dict set figures $code [sweep_figures [dict get $search freqs] [dict get $search s21 $det $code]]
    }
    return $figures
}

# S21 at 40 GHz, the centre and S21 there, of one sweep (GHz, dB)
proc bitra::bench::sweep_figures {freqs s21} {
    set peak [bitra::measure::peak $freqs $s21]
    dict create at40 [bitra::measure::interpolate $freqs $s21 40.0] centre [dict get $peak x] \
        peak [dict get $peak y] at_edge [dict get $peak at_edge]
}

# The tester's pick on a fresh search: the search itself, both states'
# figures and the picked code
proc bitra::bench::trim_search {folder} {
    set search [ac_search $folder]
    set on [code_figures $search 1]
    dict create search $search on $on off [code_figures $search 0] code [pick_code $on]
}

proc bitra::bench::pick_code {figures} {
    variable codes
    set values {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend values [dict get $figures $code at40]
    }
    bitra::measure::pick $values
}

# Code steps of both detector states: the worst peak change per GHz of
# centre step over the neighbouring pairs from code 1 to 14, with its state
# and pair, and each state's own result
proc bitra::bench::code_step_figure {off on} {
    variable codes
    set result [dict create]
    set worst ""
    foreach state {off on} {
        set figures [set $state]
        set centres {}
        set peaks {}
        for {set code 0} {$code < $codes} {incr code} {
            if {![dict exists $figures $code]} {
                Fail "the $state code table holds no code $code"
            }
            if {[dict get $figures $code at_edge]} {
                Fail "the peak of S21 at code $code, detector $state, lies at the edge of the sweep"
            }
            lappend centres [dict get $figures $code centre]
            lappend peaks [dict get $figures $code peak]
        }
        set steps [bitra::measure::code_steps $centres $peaks 1 [expr {$codes - 2}]]
        dict set result $state $steps
        if {$worst eq "" || [dict get $steps worst] > [lindex $worst 0]} {
            set worst [list [dict get $steps worst] $state [dict get $steps pair]]
        }
    }
    lassign $worst ratio state pair
    dict set result worst $ratio
    dict set result state $state
    dict set result pair $pair
    return $result
}

# Worst S11 from 39 to 41 GHz at one code

proc bitra::bench::s11_worst {search code} {
    bitra::measure::band_max [dict get $search freqs] [dict get $search s11 0 $code] 39.0 41.0
}

# Trimmed-code rows at one code, detector off: S21 at the centre, distance of
# the centre from 40 GHz, worst S11 from 39 to 41 GHz and NF at 40 GHz, with
# whether each meets the specification's limit

namespace eval bitra::bench {
    variable limits {s21_centre_db {min 12} centre_error_ghz {max 0.6} s11_max_db {max -8} nf_db {max 6}}
}

proc bitra::bench::trimmed_rows {folder search figures code temp} {
    variable limits
    if {[dict get $figures $code at_edge]} {
        Fail "the peak of S21 at code $code lies at the edge of the 30 to 50 GHz sweep"
    }
    set rows [dict create \
        s21_centre_db [dict get $figures $code peak] \
        centre_error_ghz [expr {abs([dict get $figures $code centre] - 40.0)}] \
        s11_max_db [s11_worst $search $code] \
        nf_db [noise_figure $folder $code $temp]]
    set misses {}
    dict for {name bound} $limits {
        lassign $bound kind limit
        set value [dict get $rows $name]
        if {($kind eq "min" && $value < $limit) || ($kind eq "max" && $value > $limit)} {
            lappend misses $name
        }
    }
    dict set rows misses $misses
    return $rows
}

# Noise figure at 40 GHz at one code, from .noise with a 50 ohm source
# sqrnoise makes ngspice write V^2/Hz, which noise_figure takes.

proc bitra::bench::noise_figure {folder code temp} {
    set lines [deck_head "BITRA noise at code $code"]
    lappend lines ".param code=$code" {*}[fixture] {*}[code_sources] \
        "vsource source 0 dc 0 ac 1" "rsource source rf_in 50" "rload rf_out 0 50" \
        ".control" "set sqrnoise" "set wr_singlescale" "set wr_vecnames" \
        "noise v(rf_out) vsource lin 3 39.9e9 40.1e9" "setplot previous" \
        "wrdata noise_$code.data inoise_spectrum" ".endc" ".end"
    Write [file join $folder noise_$code.sp] [join $lines \n]
    run [file join $folder noise_$code.sp] [file join $folder noise_$code.log]
    set table [bitra::measure::read_table [file join $folder noise_$code.data]]
    set freqs {}
    foreach hertz [bitra::measure::column $table frequency] {
        lappend freqs [expr {$hertz / 1e9}]
    }
    set inoise [bitra::measure::interpolate $freqs [bitra::measure::column $table inoise_spectrum] 40.0]
    bitra::measure::noise_figure $inoise 50.0 $temp
}

# S21 at the picked code's centre, detector off, after the pick with the
# detector on, printed with every code's figures
proc bitra::bench::centre_report {folder} {
    variable codes
    set trim [trim_search $folder]
    dict with trim {}
    if {[dict get $off $code at_edge]} {
        Fail "the peak of S21 at code $code lies at the edge of the 30 to 50 GHz sweep"
    }
    set lines [list [format "s21_centre_db = %.4f" [dict get $off $code peak]] \
        [format "# picked code %d, centred at %.3f GHz" $code [dict get $off $code centre]]]
    for {set each 0} {$each < $codes} {incr each} {
        lappend lines [format "# code %2d  centre %.3f GHz  peak %.3f dB  at 40 GHz %.4f dB (detector on)" $each \
            [dict get $off $each centre] [dict get $off $each peak] [dict get $on $each at40]]
    }
    join $lines \n
}

# Search of the drawn macro
# From scratch an operating point of the extracted macro takes several seconds
# of gmin stepping, but started at its own solution it takes a few
# iterations. So we solve two reference points from scratch, one word and its
# complement, and compose each code's start from them: a node that the word
# moves takes the value of the reference whose bit agrees with the code, and
# every other node that of the first reference.
#
# A .nodeset would hold the start, but its value is fixed when ngspice parses
# the deck, and a parse of the macro costs more than its operating point. So
# a node gets a start_value element (benches/start_value.va) instead, which
# pulls the node to its target in the first iteration of every operating
# point and is open after it, and only the code-independent nodes of the
# npn13G2 keep nodesets. One session parses the deck once and alters the
# keepers and the targets from code to code.

namespace eval bitra::bench {
    # code and det of the two reference words, which differ in every bit
    variable reference_words {{0 1} {15 0}}

    # A node whose reference values differ by more than this (V) has moved
    variable moved_limit 1e-3

    variable macro_rails {vss vdig vdd}

    # The fixture's source of test_mode, at vdig with det set
    variable mode_source vtest
}

proc bitra::bench::macro_ports {} {
    list "vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50" "vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50"
}

# A parameter of the corner, from signoff's header
proc bitra::bench::corner_param {name} {
    set header [env SIGNOFF_HEADER]
    if {![regexp -line -nocase "^\\.param\\s+$name\\s*=\\s*(\\S+)" [Read $header] -> value]
            || ![string is double -strict $value]} {
        Fail "signoff's header $header sets no .param $name"
    }
    return $value
}

# alter commands that set the keepers and test_mode to one word
proc bitra::bench::word_alters {code det supply} {
    variable mode_source
    package require bitra::register 1.0
    set commands {}
    set index 0
    foreach level [bitra::register::keeper_levels [word_flops] $supply $code $det] {
        lappend commands [format "alter v.xdut.vkeep%d dc = %.12g" $index $level]
        incr index
    }
    lappend commands [format "alter %s dc = %.12g" $mode_source [expr {$det * $supply}]]
}

# Both reference points in one deck. Direct iteration does not converge from
# scratch on the macro (the bench's PMOS reference starts far from its bias),
# so both go straight to gmin stepping.
proc bitra::bench::references_deck {folder} {
    variable reference_words
    lassign [lindex $reference_words 0] code det
    set lines [deck_head "BITRA macro reference points"]
    lappend lines ".param code=$code" {*}[fixture] ".param det=$det" {*}[macro_ports] \
        ".options noopiter" ".control" "set wr_singlescale" "set wr_vecnames"
    set first 1
    foreach word $reference_words {
        lassign $word code det
        if {!$first} {
            lappend lines {*}[word_alters $code $det [corner_param vdig]]
        }
        set name reference_${code}_$det
        lappend lines "op" "wrdata $name.data all" {*}[word_probe word_$name] "destroy all"
        set first 0
    }
    lappend lines ".endc" ".end"
    set deck [file join $folder references.sp]
    Write $deck [join $lines \n]
    return $deck
}

# Nets of the macro's flat netlist: its ports, the stage of each net (nets
# joined by a MOS channel, resistor or inductor, the rails apart), the stage
# that each MOS gate drives, each instance's nets and the nets of its
# npn13G2 but the rails
proc bitra::bench::macro_stages {netlist} {
    variable macro_rails
    set joined [regsub -all {\n\+} $netlist " "]
    set start [regexp -nocase -indices -line {^\.subckt\s+bitra_macro\s.*$} $joined span]
    if {!$start} {
        Fail "the netlist holds no bitra_macro"
    }
    set ports [lrange [regexp -all -inline {\S+} [string range $joined {*}$span]] 2 end]
    set body [string range $joined [lindex $span 1] end]
    set parent [dict create]
    set gates {}
    set hbts {}
    set instances [dict create]
    foreach line [split $body \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".ends"} {
            break
        }
        set kind [string index [lindex $words 0] 0]
        if {$kind ni {x r l v c}} {
            continue
        }
        set nets [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
        switch -- $kind {
            x {
                set cell [lindex $nets end]
                set nets [lrange $nets 0 end-1]
                dict set instances [lindex $words 0] $nets
                if {$cell eq "npn13g2"} {
                    lappend hbts {*}$nets
                }
                if {[regexp {^sg13_\w*mos$} $cell] && [llength $nets] == 4} {
                    lassign $nets drain gate source
                    set parent [Join $parent $drain $source]
                    lappend gates $gate $drain $source
                } elseif {$cell in {rppd rhigh rsil}} {
                    set parent [Join $parent {*}[lrange $nets 0 1]]
                }
            }
            r - l - v {
                set nets [lrange $nets 0 1]
                set parent [Join $parent {*}$nets]
            }
            c {
                set nets [lrange $nets 0 1]
            }
        }
        foreach net $nets {
            if {$net ni $macro_rails && ![dict exists $parent $net]} {
                dict set parent $net $net
            }
        }
    }
    set stages [dict create]
    foreach net [dict keys $parent] {
        dict set stages $net [Root $parent $net]
    }
    set driven {}
    foreach {gate drain source} $gates {
        set stage ""
        foreach net [list $drain $source] {
            if {[dict exists $stages $net]} {
                set stage [dict get $stages $net]
            }
        }
        if {$stage ne "" && [dict exists $stages $gate]} {
            lappend driven $gate $stage
        }
    }
    dict create ports $ports stages $stages driven $driven instances $instances \
        hbts [lsort -unique [lsearch -all -inline -not -regexp $hbts "^([join $macro_rails |])\$"]]
}

proc bitra::bench::Root {parent net} {
    while {[dict get $parent $net] ne $net} {
        set net [dict get $parent $net]
    }
    return $net
}

proc bitra::bench::Join {parent first second} {
    variable macro_rails
    if {$first in $macro_rails || $second in $macro_rails} {
        return $parent
    }
    foreach net [list $first $second] {
        if {![dict exists $parent $net]} {
            dict set parent $net $net
        }
    }
    dict set parent [Root $parent $first] [Root $parent $second]
    return $parent
}

# The word line that each moved node follows. A line's cone starts at its
# flip-flop's storage node, and a stage joins it when a gate in the stage
# hangs on a moved net of the cone. A moved node in one cone of storage's
# lines follows that line, one in none follows the default line, and one in
# two cones fails, because no composition of the references holds it. Node
# names are those of the operating point: xdut.net inside the macro,
# xdut.instance.node inside a kit cell, a bare name for a port.
proc bitra::bench::word_cones {netlist storage moved default} {
    set macro [macro_stages $netlist]
    dict with macro {}
    set movedstages [dict create]
    set places [dict create]
    foreach node $moved {
        set stage ""
        if {[string match xdut.* $node]} {
            set name [string range $node 5 end]
            set dot [string last . $name]
            if {[dict exists $stages $name]} {
                set stage [dict get $stages $name]
            } elseif {$dot > 0 && [dict exists $instances [string range $name 0 $dot-1]]} {
                foreach net [dict get $instances [string range $name 0 $dot-1]] {
                    if {[dict exists $stages $net]} {
                        set stage [dict get $stages $net]
                        break
                    }
                }
            }
        } elseif {$node in $ports && [dict exists $stages $node]} {
            set stage [dict get $stages $node]
        }
        dict set places $node $stage
        if {$stage ne ""} {
            dict set movedstages $stage 1
        }
    }
    set movednets [dict create]
    dict for {net stage} $stages {
        if {[dict exists $movedstages $stage]} {
            dict set movednets $net 1
        }
    }

    set cones [dict create]
    dict for {line node} $storage {
        if {![dict exists $stages $node]} {
            Fail "storage node $node of $line is not in the netlist"
        }
        set cone [dict create [dict get $stages $node] 1]
        set grown 1
        while {$grown} {
            set grown 0
            foreach {gate stage} $driven {
                if {[dict exists $movednets $gate] && [dict exists $cone [dict get $stages $gate]]
                        && ![dict exists $cone $stage]} {
                    dict set cone $stage 1
                    set grown 1
                }
            }
        }
        dict set cones $line $cone
    }

    set result [dict create]
    dict for {node stage} $places {
        set lines {}
        dict for {line cone} $cones {
            if {$stage ne "" && [dict exists $cone $stage]} {
                lappend lines $line
            }
        }
        if {[llength $lines] > 1} {
            Fail "node $node follows [join $lines { and }], which no composition of two references holds"
        }
        dict set result $node [expr {[llength $lines] ? [lindex $lines 0] : $default}]
    }
    return $result
}

# Start values of every node of the first reference point, as a dict of
# {line held value other} by node: a node that follows a word line takes
# value while the code's bit on that line equals held (the first reference's
# bit) and other when not, and a node that follows none (line "") takes value.
# A reference is a dict of its node values (op_table), code and det; follows
# gives the word line of each moved node. Branch currents and nodes at
# exactly 0 V at both references are left to the solver, which finds them at
# once.
proc bitra::bench::word_starts {reference flipped follows} {
    package require bitra::register 1.0
    set bits $bitra::register::lines
    set others [dict get $flipped values]
    set starts [dict create]
    dict for {name value} [dict get $reference values] {
        if {[string first # $name] >= 0} {
            continue
        }
        if {![dict exists $others $name]} {
            Fail "node $name is missing from the second reference point"
        }
        set other [dict get $others $name]
        if {$value == 0.0 && $other == 0.0} {
            continue
        }
        if {![dict exists $follows $name]} {
            dict set starts $name [list "" 0 $value $value]
            continue
        }
        set line [dict get $follows $name]
        if {![dict exists $bits $line]} {
            Fail "node $name follows $line, which is no word line"
        }
        lassign [dict get $bits $line] param position
        set held [Bit $reference $param $position]
        if {$held == [Bit $flipped $param $position]} {
            Fail "the reference words agree in $line"
        }
        dict set starts $name [list $line $held $value $other]
    }
    return $starts
}

# A start element lets go after the first iteration, and at slow_hot that is
# too soon for the npn13G2: their self-heating starts where the first
# iteration leaves it, and every code fell back to gmin stepping. Their nodes
# do not move with the word, so they get .nodeset lines, which ngspice holds
# until the first iterations settle, and one parse still serves every code.
# The names are the operating point's: a port bare, any other net inside the
# macro as xdut.net.
proc bitra::bench::held_nodes {netlist} {
    set macro [macro_stages $netlist]
    lmap net [dict get $macro hbts] {
        expr {$net in [dict get $macro ports] ? $net : "xdut.$net"}
    }
}

# .nodeset lines for the held nodes that the word does not move, and the
# starts of every other node
proc bitra::bench::split_starts {starts held} {
    set nodesets {}
    set pinned [dict create]
    dict for {name start} $starts {
        lassign $start line - value
        if {$line eq "" && $name in $held} {
            lappend nodesets [format ".nodeset v(%s)=%.12g" $name $value]
        } else {
            dict set pinned $name $start
        }
    }
    list $nodesets $pinned
}

# The start value of each node at one word
proc bitra::bench::start_values {starts code det} {
    package require bitra::register 1.0
    set word [dict create code $code det $det]
    set values [dict create]
    dict for {name start} $starts {
        lassign $start line held value other
        if {$line ne ""} {
            lassign [dict get $bitra::register::lines $line] param position
            if {[Bit $word $param $position] != $held} {
                set value $other
            }
        }
        dict set values $name $value
    }
    return $values
}

# Deck lines of the start elements at one word's values. The element's own
# check is a node that only the start element pulls away from 1 V: once the
# first iteration is past, it must sit at 1 V again.
proc bitra::bench::start_lines {values} {
    set lines [list ".model start_value start_value" \
        "vstart_check start_source 0 1" "rstart_check start_source start_check 1k" \
        "nstart_check start_check start_value target=0"]
    set index 0
    dict for {name value} $values {
        lappend lines [format "nstart%d %s start_value target=%.12g" $index $name $value]
        incr index
    }
    return $lines
}

# alter commands that move the start elements from one word's values to
# another's, in the order of start_lines
proc bitra::bench::start_alters {from to} {
    set commands {}
    set index 0
    dict for {name value} $to {
        if {![dict exists $from $name]} {
            Fail "node $name has no start element"
        }
        if {$value != [dict get $from $name]} {
            lappend commands [format "alter nstart%d target = %.12g" $index $value]
        }
        incr index
    }
    return $commands
}

proc bitra::bench::Bit {word param position} {
    expr {([dict get $word $param] >> $position) & 1}
}

# Nodes whose reference values differ by more than moved_limit
proc bitra::bench::moved_nodes {first second} {
    variable moved_limit
    set moved {}
    dict for {name value} $first {
        if {[string first # $name] < 0 && [dict exists $second $name]
                && abs($value - [dict get $second $name]) > $moved_limit} {
            lappend moved $name
        }
    }
    return $moved
}

# Node values of an operating point that wrdata wrote with wr_vecnames and
# wr_singlescale, as a dict. An operating point has no scale of its own, so
# wrdata prints one of its vectors first as the scale and again in its place.
proc bitra::bench::op_table {path} {
    if {![file isfile $path]} {
        Fail "no operating point file $path"
    }
    set rows [lmap line [split [Read $path] \n] {
        if {[string trim $line] eq ""} continue
        regexp -all -inline {\S+} $line
    }]
    if {[llength $rows] != 2} {
        Fail "$path holds [llength $rows] lines, not a header and one row"
    }
    lassign $rows names values
    if {[llength $names] != [llength $values]} {
        Fail "$path names [llength $names] vectors and holds [llength $values] values"
    }
    if {[lsearch -exact [lrange $names 1 end] [lindex $names 0]] >= 0} {
        set names [lrange $names 1 end]
        set values [lrange $values 1 end]
    }
    set table [dict create]
    foreach name $names value $values {
        if {[dict exists $table $name]} {
            Fail "$path names $name twice"
        }
        if {[scan $value %g%c number extra] != 1 || !(abs($number) < Inf)} {
            Fail "$path holds '$value' for $name, which is no number"
        }
        dict set table $name $number
    }
    return $table
}

# One reference point as word_starts takes it, its word read back first
proc bitra::bench::reference_point {folder code det} {
    check_word $folder word_reference_${code}_$det $det $code
    dict create code $code det $det values [op_table [file join $folder reference_${code}_$det.data]]
}

# Both reference points, from one deck, and the start values composed from them
proc bitra::bench::macro_references {folder} {
    variable reference_words
    variable cpu
    set deck [references_deck $folder]
    run $deck [file rootname $deck].log
    set references [lmap word $reference_words {reference_point $folder {*}$word}]
    lassign $references reference flipped

    set storage [dict create]
    dict for {line flop} [word_flops] {
        if {$line ne "det_en"} {
            dict with flop {}
            dict set storage $line [bitra::register::flat_name \
                [list $block $instance [dict get $bitra::register::storage $cell]]]
        }
    }
    set moved [moved_nodes [dict get $reference values] [dict get $flipped values]]
    set follows [word_cones [Read [file join [env SIGNOFF_DIR] routed.spice]] $storage $moved det_en]
    set held [held_nodes [Read [file join [env SIGNOFF_DIR] routed.spice]]]
    dict create cpu $cpu starts [word_starts $reference $flipped $follows] moved [llength $moved] held $held
}

# The search deck, its keepers and start elements at one word. Its control
# block only loads the start element, before ngspice parses the netlist. KLU
# reorders the matrix at each operating point in a few ms, against about
# 0.25 s for the default solver, and this bench runs no .noise.
proc bitra::bench::search_deck {folder nodesets values code det} {
    set osdi [file join [root] build osdi start_value.osdi]
    set source [file join [root] benches start_value.va]
    if {![file exists $osdi] || [file mtime $osdi] < [file mtime $source]} {
        Fail "$osdi is missing or older than $source: run 'make macro' first"
    }
    set lines [deck_head "BITRA macro search"]
    lappend lines {*}[coupling_lines]
    lappend lines ".param code=$code" {*}[fixture] ".param det=$det" {*}[macro_ports] \
        {*}$nodesets {*}[start_lines $values] ".options keepopinfo klu" ".control" "pre_osdi $osdi" \
        "set wr_singlescale" "set wr_vecnames" ".endc" ".end"
    set deck [file join $folder search.sp]
    Write $deck [join $lines \n]
    return $deck
}

# Commands that move the session to one word and sweep it there
proc bitra::bench::sweep_commands {word sweep} {
    dict with word {}
    list {*}[word_alters $code $det $supply] {*}[start_alters $from $values] \
        "sp $sweep" "let s21db = db(s_2_1)" "let s11db = db(s_1_1)" \
        "wrdata search_${det}_$code.data s21db s11db" "setplot previous" \
        {*}[word_probe word_${det}_$code v(start_check)] "destroy all"
}

proc bitra::bench::macro_sweep {folder det code} {
    check_word $folder word_${det}_$code $det $code
    set table [bitra::measure::read_table [file join $folder search_${det}_$code.data]]
    set freqs [lmap hertz [bitra::measure::column $table frequency] {expr {$hertz / 1e9}}]
    list $freqs [bitra::measure::column $table s21db]
}

# S21 at 40 GHz of a code with the detector on, from its one-point sweep
proc bitra::bench::macro_at40 {folder code} {
    lassign [macro_sweep $folder 1 $code] freqs s21
    if {[llength $freqs] != 1 || abs([lindex $freqs 0] - 40.0) > 1e-9} {
        Fail "the detector-on sweep of code $code is not the one point at 40 GHz"
    }
    lindex $s21 0
}

proc bitra::bench::macro_figures {folder det code} {
    sweep_figures {*}[macro_sweep $folder $det $code]
}

# Operating points in a log that fell back to gmin stepping
proc bitra::bench::stepped_points {log} {
    regexp -all {Starting (dynamic |spice3 )?gmin stepping} $log
}

# The detector-on codes one after the other, then the pick, then the picked
# code with the detector off, all in one session
proc bitra::bench::macro_search {folder} {
    variable codes
    variable cpu
    set references [macro_references $folder]
    set total [dict get $references cpu]
    lassign [split_starts [dict get $references starts] [dict get $references held]] nodesets starts
    set supply [corner_param vdig]

    set from [start_values $starts 0 1]
    set session [open_session [search_deck $folder $nodesets $from 0 1] [file join $folder search.log]]
    set commands {}
    for {set code 0} {$code < $codes} {incr code} {
        set values [start_values $starts $code 1]
        lappend commands {*}[sweep_commands [dict create code $code det 1 supply $supply \
            from $from values $values] "lin 1 40e9 40e9"]
        set from $values
    }
    set log [step session $commands]
    set on [dict create]
    for {set code 0} {$code < $codes} {incr code} {
        check_start $folder word_1_$code
        dict set on $code [macro_at40 $folder $code]
    }
    set code [bitra::measure::pick [dict values $on]]

    set values [start_values $starts $code 0]
    append log \n [step session [sweep_commands [dict create code $code det 0 supply $supply \
        from $from values $values] "lin 201 30e9 50e9"]]
    close_session session
    check_start $folder word_0_$code
    set total [expr {$total + $cpu}]
    dict create on $on code $code off [macro_figures $folder 0 $code] cpu $total \
        stepped [stepped_points $log] moved [dict get $references moved]
}

# S21 at the picked code's centre with the detector off, the pick made with
# it on over the 16 codes
proc bitra::bench::macro_report {folder} {
    variable codes
    set search [macro_search $folder]
    dict with search {}
    if {[dict get $off at_edge]} {
        Fail "the peak of S21 at code $code lies at the edge of the 30 to 50 GHz sweep"
    }
    set lines [list [format "s21_centre_db = %.4f" [dict get $off peak]] \
        [format "# picked code %d, centred at %.3f GHz with the detector off" $code [dict get $off centre]] \
        "# every code's trim\[3:0\] and det_en read back at its operating point equal its word" \
        [format "# start values composed from two reference points, %d nodes moved by the word; %d of %d code points fell back to gmin stepping" \
            $moved $stepped [expr {$codes + 1}]] \
        [format "# macro bench CPU time %.1f s" $cpu]]
    dict for {each value} $on {
        lappend lines [format "# code %2d  S21 at 40 GHz %.4f dB (detector on)" $each $value]
    }
    join $lines \n
}
