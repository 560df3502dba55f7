# BITRA S-parameters from 1 to 110 GHz at every code: rejection, Rollett K and |Delta|, the upper mode and the code map

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require bitra::bench 1.0

set folder [bitra::bench::env SIGNOFF_DIR]

# Sweeps
# 219 points in 0.5 GHz steps from 1 to 110 GHz keep 64 GHz on the grid.
# scripts/plot_curves.py reads the data files by these names. The centre
# comes from a second sweep in the search bench's 0.1 GHz steps, because a
# 0.5 GHz grid puts it about 0.02 GHz high, which is a tenth of the smallest
# code step.
set lines [bitra::bench::deck_head "BITRA S-parameters from 1 to 110 GHz at every code, detector off and on"]
lappend lines ".param code=8" {*}[bitra::bench::fixture] {*}[bitra::bench::code_sources] {*}[bitra::bench::coupling_lines] \
    "vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50" \
    "vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50" \
    ".control" "set wr_singlescale" "set wr_vecnames"
foreach det {0 1} {
    lappend lines "alterparam det = $det"
    for {set code 0} {$code < 16} {incr code} {
        lappend lines "alterparam code = $code" "reset" "sp lin 219 1e9 110e9" \
            "wrdata sparam_${det}_$code.data s_1_1 s_1_2 s_2_1 s_2_2" "destroy all" \
            "sp lin 201 30e9 50e9" "let s21db = db(s_2_1)" "wrdata centre_${det}_$code.data s21db" "destroy all"
    }
}
lappend lines ".endc" ".end"
bitra::bench::Write [file join $folder sparam.sp] [join $lines \n]
bitra::bench::run [file join $folder sparam.sp] [file join $folder sparam.log]

# Figures of one code and detector state
proc state_figures {file centre_file} {
    set table [bitra::measure::read_table $file]
    set freqs {}
    foreach hertz [bitra::measure::column $table frequency] {
        lappend freqs [expr {$hertz / 1e9}]
    }
    foreach name {s_1_1 s_1_2 s_2_1 s_2_2} {
        set $name [bitra::measure::complex_column $table $name]
    }

    # Rejection against the passband peak
    set passband [bitra::measure::read_table $centre_file]
    set band {}
    foreach hertz [bitra::measure::column $passband frequency] {
        lappend band [expr {$hertz / 1e9}]
    }
    set centre [bitra::measure::peak $band [bitra::measure::column $passband s21db]]
    if {[dict get $centre at_edge]} {
        error "$centre_file: the S21 peak lies at the edge of the 30 to 50 GHz sweep"
    }
    set s21_db {}
    foreach value $s_2_1 {
        lappend s21_db [bitra::measure::cdb $value]
    }
    set at64 [bitra::measure::interpolate $freqs $s21_db 64.0]
    set stability [bitra::measure::stability $freqs $s_1_1 $s_1_2 $s_2_1 $s_2_2]
    dict set stability centre [dict get $centre x]
    dict set stability rejection [bitra::measure::rejection [dict get $centre y] $at64]
    dict set stability upper [bitra::measure::upper_mode $freqs $s21_db [dict get $centre x]]
    return $stability
}

proc mode_line {code name upper} {
    if {![dict get $upper mode]} {
        return [format "# code %2d %-3s main peak %.2f dB at %.2f GHz, no upper mode from 30 to 60 GHz" \
            $code $name [dict get $upper main_db] [dict get $upper main_ghz]]
    }
    format "# code %2d %-3s main peak %.2f dB at %.2f GHz, upper mode %.2f dB at %.2f GHz, %.2f dB under" \
        $code $name [dict get $upper main_db] [dict get $upper main_ghz] \
        [dict get $upper mode_db] [dict get $upper mode_ghz] [dict get $upper margin_db]
}

# Worse of the two detector states, per code
set margins {}
for {set code 0} {$code < 16} {incr code} {
    set states {}
    foreach det {0 1} name {off on} {
        set figures [state_figures [file join $folder sparam_${det}_$code.data] \
            [file join $folder centre_${det}_$code.data]]
        lappend states $figures
        lappend centres($name) [dict get $figures centre]
        puts [format "# code %2d %-3s centre %.3f GHz  rejection %.2f dB  K min %.3f at %.1f GHz  |Delta| max %.3f at %.1f GHz" \
            $code $name [dict get $figures centre] [dict get $figures rejection] \
            [dict get $figures k_min] [dict get $figures k_min_freq] \
            [dict get $figures delta_max] [dict get $figures delta_max_freq]]
        set upper [dict get $figures upper]
        puts [mode_line $code $name $upper]
        if {[dict get $upper mode]} {
            lappend margins [dict get $upper margin_db]
        }
    }
    lassign $states off on
    puts [format "rejection_db = %.4f" [bitra::measure::worst min [dict get $off rejection] [dict get $on rejection]]]
    puts [format "k_min = %.5f" [bitra::measure::worst min [dict get $off k_min] [dict get $on k_min]]]
    puts [format "delta_max = %.5f" [bitra::measure::worst max [dict get $off delta_max] [dict get $on delta_max]]]
}

# Code map, each detector state on its own
foreach name {off on} {
    set map [bitra::measure::code_map $centres($name)]
    puts [format "min_step_ghz = %.4f" [dict get $map min_step]]
    puts [format "max_step_ghz = %.4f" [dict get $map max_step]]
    puts [format "# code map %-3s smallest step %.3f GHz from code %d, largest %.3f GHz from code %d" $name \
        [dict get $map min_step] [dict get $map min_from] [dict get $map max_step] [dict get $map max_from]]
    puts "# code map $name centres (GHz): [lmap centre $centres($name) {format %.3f $centre}]"
}

# Upper mode
# A corner at which no record has a second maximum has no margin to state, so
# the figure is nan there and the row fails rather than pass on a number that
# the circuit does not show. The definition of the row then needs review.
puts "upper_mode_count = [llength $margins]"
if {[llength $margins]} {
    puts [format "upper_mode_db = %.4f" [tcl::mathfunc::min {*}$margins]]
} else {
    puts "# no code in either detector state has an upper mode from 30 to 60 GHz"
    puts "upper_mode_db = nan"
}
