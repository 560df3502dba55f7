# BITRA production trim in transient: search, then detector readings at the pick and its neighbours

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require bitra::bench 1.0
package require bitra::stimulus 1.0

set folder [bitra::bench::env SIGNOFF_DIR]
set root [bitra::bench::root]

# Tone and timing
# -30 dBm available from 50 ohm is a 20 mV EMF amplitude. The tone starts
# 60 ns after the write, which is the detector's settling time: det_en rises
# with the write, and the follower, replica and sinks warm up with an
# electrothermal time constant of about 11 ns, which moves the reading as the
# pair heats. The wait also covers more than ten time constants of the MSB
# gate feed (2 kohm with 1.4 pF, 3 to 4.7 ns over the corners), so the charge
# moved by the code change has left the banks. Before the tone ngspice steps
# freely, so the wait costs little. The window is 8 ns and the detector is
# read over its last 5 ns.
#
# The tone still moves every reading in the window. It lifts det_p by the
# reading, so the follower halves dissipate less and their sinks more than the
# replica side, and the reading falls by about 0.1 % over the next 30 ns.
# That part scales with the reading, so the leads keep it well under 1 uV.
set emf 0.02
set freq 40e9
set period [expr {1.0 / $freq}]
set tone_start [expr {[bitra::stimulus::write_done] + 60e-9}]
set window 8e-9
set read_start [expr {$tone_start + 3e-9}]
set read_periods 200

set vvp [file join $root build rtl bitra_ctrl.vvp]
if {![file exists $vvp]} {
    error "$vvp is missing: run 'make rtl' first"
}
file delete [file join $folder ctrl.vvp]
file link -symbolic [file join $folder ctrl.vvp] $vvp

# One transient of the whole macro with the controller writing the code
# The window is stepped on a grid of breakpoints from a dummy triangle source,
# the same for every code; before the tone ngspice steps freely.

proc transient {name code grid} {
    global folder emf freq tone_start window cpu_total
    set lines [bitra::bench::deck_head "BITRA tester transient, code $code, grid $grid s"]
    lappend lines {*}[bitra::bench::fixture] \
        {*}[bitra::stimulus::sources $code 1 1] \
        {*}[bitra::stimulus::cosim ctrl.vvp] \
        "vtone tone 0 dc 0 sin(0 $emf $freq $tone_start 0 0)" \
        "rtone tone rf_in 50" \
        "rload rf_out 0 50" \
        "vgrid grid 0 pulse(0 1 $tone_start $grid $grid 0 [expr {2 * $grid}])" \
        "rgrid grid 0 1k" \
        ".options reltol=1e-5 method=gear" \
        ".control" "save v(rf_out) v(det_p) v(det_n)" \
        "tran 10p [expr {$tone_start + $window}]" \
        "set wr_singlescale" "set wr_vecnames" \
        "let det = v(det_p) - v(det_n)" \
        "wrdata $name.data v(rf_out) det" ".endc" ".end"
    bitra::bench::Write [file join $folder $name.sp] [join $lines \n]
    bitra::bench::run [file join $folder $name.sp] [file join $folder $name.log]
    set cpu_total [expr {$cpu_total + $bitra::bench::cpu}]
    puts [format "# %s: %.1f s of CPU" $name $bitra::bench::cpu]
    bitra::measure::read_table [file join $folder $name.data]
}

proc reading {table} {
    global read_start period read_periods
    set times [bitra::measure::column $table time]
    expr {1e3 * [bitra::measure::period_mean $times [bitra::measure::column $table det] \
        $read_start $period $read_periods]}
}

# Search
set cpu_total 0.0
set search [bitra::bench::ac_search $folder]
set cpu_total [expr {$cpu_total + $bitra::bench::cpu}]
set figures [bitra::bench::code_figures $search]
set picked [bitra::bench::pick_code $figures]
set neighbours [bitra::measure::neighbours $picked 16]
puts "# picked code $picked, neighbours $neighbours"

# Transients at the pick and each real neighbour
set grid 0.5e-12
set readings [dict create]
foreach code [list $picked {*}$neighbours] {
    set table [transient code_$code $code $grid]
    dict set readings $code [reading $table]
    if {$code == $picked} {
        set times [bitra::measure::column $table time]
        set amplitude [bitra::measure::tone_amplitude $times [bitra::measure::column $table v(rf_out)] \
            $freq $read_start $read_periods]
    }
}
set result [bitra::measure::confirm $readings $picked 16]

# Resolution: the picked code again at half the grid
set fine [reading [transient code_${picked}_half $picked [expr {$grid / 2}]]]
set resolution [bitra::measure::resolution [dict get $readings $picked] $fine]

# AC-predicted lead
# The detector is square-law at these levels, so a neighbour reads the picked
# reading scaled by its power ratio at 40 GHz.
set predicted ""
foreach code $neighbours {
    set ratio [expr {pow(10.0, ([dict get $figures $code at40] - [dict get $figures $picked at40]) / 10.0)}]
    set lead [expr {[dict get $readings $picked] * (1.0 - $ratio)}]
    if {$predicted eq "" || $lead < $predicted} {
        set predicted $lead
    }
}

foreach code [dict keys $readings] {
    puts [format "# code %2d  detector %.6f mV  S21 at 40 GHz %.4f dB" $code [dict get $readings $code] \
        [dict get $figures $code at40]]
}
puts [format "# half-step reading %.6f mV" $fine]
puts [format "gain_db = %.4f" [expr {20.0 * log10(2.0 * $amplitude / $emf)}]]
puts "confirmed = [dict get $result confirmed]"
puts [format "margin_mv = %.4f" [dict get $result margin_mv]]
puts [format "predicted_mv = %.4f" $predicted]
puts [format "resolution_mv = %.6f" $resolution]
puts [format "# tester CPU time %.1f s" $cpu_total]
