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
    if {[catch {
        set timer [open $timing r]
        lassign [read $timer] user system
        close $timer
        set cpu [expr {$user + $system}]
    }]} {
        set cpu ""
    }
    if {$status ne "0"} {
        Fail "ngspice failed on $deck (exit status $status): [Tail $log]"
    }
    if {$cpu eq ""} {
        Fail "no CPU time was recorded for $deck (/usr/bin/time is needed)"
    }
    set text [Read $log]
    foreach pattern {
        {(?m)^\s*(Error|ERROR|Fatal|FATAL)\b}
        {(?m)^\s*error:}
        {simulation\(s\) aborted}
        {Timestep too small}
        {(?m)^Undefined parameter}
        {Unable to open}
        {(?m)^Too (few|many) parameters}
        {(?m)^Warning: .*failed}
    } {
        if {[regexp -- $pattern $text line]} {
            Fail "ngspice reported '$line' in $log"
        }
    }
    return $text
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
        set text [Read $fresh]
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
    variable target
    set file fixture.spice
    if {$target eq "core"} {
        set file core_fixture.spice
    } elseif {$target eq "drawn"} {
        set file macro_fixture.spice
    }
    list ".include \"[root]/benches/$file\"" {*}[pin_inductance]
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

# The switch lines of the drawn macro at each code's operating point, from
# the operating point that keepopinfo keeps beside the sweep: the word that
# the register holds must be the one written
namespace eval bitra::bench {
    variable word_lines {t0 t1 t2 t3 det_en}
}

proc bitra::bench::word_probe {det code} {
    variable word_lines
    set vectors [lmap line $word_lines {string cat "v(xdut.$line)"}]
    list "setplot previous" "wrdata word_${det}_$code.data v(vdig) $vectors"
}

proc bitra::bench::check_word {folder det code} {
    variable word_lines
    set table [bitra::measure::read_table [file join $folder word_${det}_$code.data]]
    set supply [lindex [bitra::measure::column $table v(vdig)] 0]
    set expected [list {*}[lmap bit {0 1 2 3} {expr {($code >> $bit) & 1}}] $det]
    foreach line $word_lines bit $expected {
        set level [expr {[lindex [bitra::measure::column $table v(xdut.$line)] 0] / $supply}]
        if {($bit && $level < 0.8) || (!$bit && $level > 0.2)} {
            Fail [format "at code %d with det %d, %s sits at %.2f of vdig, not at %d" $code $det $line $level $bit]
        }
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
# Every operating point of the extracted macro takes several seconds of gmin
# stepping, so the pick runs the detector-on sweeps alone, in four decks side
# by side, and the detector-off sweep only at the picked code.

proc bitra::bench::macro_deck {folder name det codes} {
    set lines [deck_head "BITRA macro search, $name"]
    lappend lines ".param code=[lindex $codes 0]" {*}[fixture] \
        "vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50" \
        "vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50" ".options keepopinfo" \
        ".control" "set wr_singlescale" "set wr_vecnames" "alterparam det = $det"
    foreach code $codes {
        lappend lines "alterparam code = $code" "reset" "sp lin 201 30e9 50e9" \
            "let s21db = db(s_2_1)" "let s11db = db(s_1_1)" \
            "wrdata search_${det}_$code.data s21db s11db" {*}[word_probe $det $code] "destroy all"
    }
    lappend lines ".endc" ".end"
    set deck [file join $folder $name.sp]
    Write $deck [join $lines \n]
    return $deck
}

proc bitra::bench::macro_figures {folder det code} {
    check_word $folder $det $code
    set table [bitra::measure::read_table [file join $folder search_${det}_$code.data]]
    set freqs [lmap hertz [bitra::measure::column $table frequency] {expr {$hertz / 1e9}}]
    sweep_figures $freqs [bitra::measure::column $table s21db]
}

proc bitra::bench::macro_search {folder} {
    variable codes
    variable cpu
    set total 0.0
    set jobs {}
    for {set group 0} {$group < 4} {incr group} {
        set members {}
        for {set code $group} {$code < $codes} {incr code 4} {
            lappend members $code
        }
        set deck [macro_deck $folder on_$group 1 $members]
        lappend jobs [start $deck [file rootname $deck].log]
    }
    foreach job $jobs {
        finish $job
        set total [expr {$total + $cpu}]
    }
    set on [dict create]
    for {set code 0} {$code < $codes} {incr code} {
        dict set on $code [macro_figures $folder 1 $code]
    }
    set code [pick_code $on]
    set deck [macro_deck $folder off 0 [list $code]]
    run $deck [file rootname $deck].log
    set total [expr {$total + $cpu}]
    dict create on $on code $code off [macro_figures $folder 0 $code] cpu $total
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
        [format "# macro bench CPU time %.1f s" $cpu]]
    for {set each 0} {$each < $codes} {incr each} {
        lappend lines [format "# code %2d  S21 at 40 GHz %.4f dB, centre %.3f GHz (detector on)" $each \
            [dict get $on $each at40] [dict get $on $each centre]]
    }
    join $lines \n
}
