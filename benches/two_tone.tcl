# BITRA two tones on the transistors at the trimmed centre, at three levels

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require bitra::bench 1.0
package require bitra::model 1.0
package require bitra::intermod 1.0

set folder [bitra::bench::env SIGNOFF_DIR]
set started [clock milliseconds]
set cpu_total 0.0

# Pick as the search does
set trim [bitra::bench::trim_search $folder]
dict with trim {}
set cpu_total [expr {$cpu_total + $bitra::bench::cpu}]
if {[dict get $off $code at_edge]} {
    error "the peak of S21 at code $code lies at the edge of the 30 to 50 GHz sweep"
}
set centre_ghz [dict get $off $code centre]
set fc [expr {$centre_ghz * 1e9}]

# Tones and window of the model bench
set plan [bitra::model::tone_plan $fc]
set low_tone [dict get $plan low]
set high_tone [dict get $plan high]
set settle [dict get $plan settle]
set span [dict get $plan span]
set early [expr {$settle - $span / 2}]
set levels {-40 -35 -30}
set ohms 50.0

# Step and tolerances
# The step is held at 0.5 ps by the maximum step, with trtol raised so that
# the truncation-error control never shortens it. On the uneven grid that the
# error control gives at reltol 1e-6, the window's sums leak the tones into
# the product bins by about 7 % of the product at -40 dBm, and the product
# moved by 1 dB. At reltol 1e-4 the product still fell by 0.15 dB at each
# halving of the step, and at 1e-6 it rose by 0.04 dB and then by 0.006 dB,
# so the Newton tolerance is what sets the accuracy here. The trapezoidal
# rule keeps the tones undamped, where gear lost 0.1 dB of gain at this step.
# These are from trial runs at typ, code 8 and -40 dBm a tone, on the
# extracted core with its routes.
set step 0.5e-12
set reltol 1e-6
set limit_db 0.5

proc deck {name level step} {
    global folder code low_tone high_tone settle span early reltol ohms
    set emf [bitra::model::tone_emf $level $ohms]
    set lines [bitra::bench::deck_head "BITRA two tones at $level dBm a tone, code $code, step $step s"]
    lappend lines ".param code=$code" {*}[bitra::bench::fixture] {*}[bitra::bench::code_sources] \
        "vtone1 tone1 0 dc 0 sin(0 $emf $low_tone 0 0 0)" \
        "vtone2 tone2 tone1 dc 0 sin(0 $emf $high_tone 0 0 0)" \
        "rsource tone2 rf_in $ohms" "rload rf_out 0 $ohms" \
        ".options reltol=$reltol trtol=1000 method=trap" \
        ".control" "save v(rf_out)" "tran $step [expr {$settle + $span}] [expr {$early - 5e-12}] $step" \
        "set wr_singlescale" "set wr_vecnames" "wrdata $name.data v(rf_out)" ".endc" ".end"
    bitra::bench::Write [file join $folder $name.sp] [join $lines \n]
    return $name
}

proc start {name} {
    global folder jobs
    dict set jobs $name [bitra::bench::start [file join $folder $name.sp] [file join $folder $name.log]]
}

proc finish {name} {
    global jobs cpu_total
    bitra::bench::finish [dict get $jobs $name]
    set cpu_total [expr {$cpu_total + $bitra::bench::cpu}]
    puts [format "# %s: %.1f s of CPU" $name $bitra::bench::cpu]
}

# Output tones and products over the window from start
proc amplitudes {name start} {
    global folder plan
    set table [bitra::measure::read_table [file join $folder $name.data]]
    set times [bitra::measure::column $table time]
    set figures [bitra::model::tone_products $times [bitra::measure::column $table v(rf_out)] $plan $start]
    dict set figures mean_step [bitra::measure::mean_step $times $start]
}

proc worst_db {figures} {
    global ohms
    bitra::intermod::power_dbm [expr {max([dict get $figures im3_low], [dict get $figures im3_high])}] $ohms
}

# Transients
# Every deck is written before the first run starts, because each deck head
# rewrites the routed netlist that a running ngspice may still be reading.
# The half-step run is the longest, so it starts first, and -30 dBm waits
# for the first level to finish, to keep three runs at a time.
foreach level $levels {
    deck tones_[expr {-$level}] $level $step
}
deck tones_40_half -40 [expr {$step / 2}]
set jobs [dict create]
foreach name {tones_40_half tones_40 tones_35} {
    start $name
}
finish tones_40
start tones_30
foreach name {tones_35 tones_40_half tones_30} {
    finish $name
}

# Figures of each level
set tones_dbm {}
set lows_dbm {}
set highs_dbm {}
set figures [dict create]
set drift 0.0
foreach level $levels {
    set name tones_[expr {-$level}]
    set window [amplitudes $name $settle]
    set before [amplitudes $name $early]
    dict set figures $level $window
    dict with window {
        dict set iip3 $level [bitra::model::iip3_dbm $level $tone_low $im3_low $im3_high]
        lappend tones_dbm [bitra::intermod::power_dbm $tone_low $ohms]
        lappend lows_dbm [bitra::intermod::power_dbm $im3_low $ohms]
        lappend highs_dbm [bitra::intermod::power_dbm $im3_high $ohms]
    }
    set moved [expr {[worst_db $window] - [worst_db $before]}]
    dict set settling $level $moved
    set drift [expr {max($drift, abs($moved))}]
}
set fit [bitra::intermod::intercept $levels $tones_dbm $lows_dbm $highs_dbm]

# Half-step run
# The worse product at -40 dBm must stay put at half the step, and the run
# must really have stepped at half.
set coarse [dict get $figures -40]
set fine [amplitudes tones_40_half $settle]
if {[dict get $fine mean_step] > 0.6 * [dict get $coarse mean_step]} {
    error [format "the half-step run stepped at %.4f ps, not half of %.4f ps" \
        [expr {[dict get $fine mean_step] * 1e12}] [expr {[dict get $coarse mean_step] * 1e12}]]
}
set step_db [expr {[worst_db $fine] - [worst_db $coarse]}]

puts "code = $code"
puts [format "centre_ghz = %.4f" $centre_ghz]
puts [format "iip3_dbm = %.3f" [dict get $fit iip3_dbm]]
puts [format "oip3_dbm = %.3f" [dict get $fit oip3_dbm]]
puts [format "im3_slope = %.4f" [dict get $fit im3_slope]]
puts [format "tone_slope = %.4f" [dict get $fit tone_slope]]
foreach level $levels {
    puts [format "iip3_%d_dbm = %.3f" [expr {-$level}] [dict get $iip3 $level]]
}
puts [format "gain_40_db = %.4f" [expr {[bitra::intermod::power_dbm [dict get $coarse tone_low] $ohms] + 40.0}]]
puts [format "im3_step_db = %.4f" $step_db]
puts [format "settle_db = %.4f" $drift]
puts [format "cpu_s = %.1f" $cpu_total]

# Log
puts [format "# picked code %d, centre %.3f GHz (detector off), tones %.1f and %.1f MHz" \
    $code $centre_ghz [expr {$low_tone / 1e6}] [expr {$high_tone / 1e6}]]
foreach level $levels {
    dict with figures $level {
        puts [format "# %d dBm a tone: output tones %.5e V and %.5e V, products %.5e V (2f1-f2) and %.5e V (2f2-f1), gain %.3f dB, IIP3 %.3f dBm, product moved %+.4f dB from the earlier window" \
            $level $tone_low $tone_high $im3_low $im3_high \
            [expr {[bitra::intermod::power_dbm $tone_low $ohms] - $level}] [dict get $iip3 $level] \
            [dict get $settling $level]]
    }
}
puts [format "# fit over the levels: tone slope %.4f, product slope %.4f, worst residuals %.4f dB and %.4f dB" \
    [dict get $fit tone_slope] [dict get $fit im3_slope] [dict get $fit tone_residual] [dict get $fit im3_residual]]
dict with fine {
    puts [format "# half step at -40 dBm: products %.5e V and %.5e V, tone %.5e V, the worse product moved %+.4f dB" \
        $im3_low $im3_high $tone_low $step_db]
}
puts [format "# mean step in the window %.4f ps, and %.4f ps in the half-step run" \
    [expr {[dict get $coarse mean_step] * 1e12}] [expr {[dict get $fine mean_step] * 1e12}]]
puts [format "# wall time %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]

# Checks, last so that a failing run still prints its figures
# A window half a window earlier must give the same products, or the tones
# have not settled.
if {$drift > $limit_db} {
    error [format "a product moved by %.3f dB between the windows from %g and %g s, so the tones have not settled" \
        $drift $early $settle]
}
if {abs($step_db) > $limit_db} {
    error [format "the third-order product at -40 dBm moved by %.3f dB at half the step, more than %.1f dB" \
        $step_db $limit_db]
}
