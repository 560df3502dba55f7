# BITRA trim search: pick by S21 at 40 GHz with the detector on, figures with it off

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require bitra::bench 1.0

set folder [bitra::bench::env SIGNOFF_DIR]
set temp [bitra::bench::env SIGNOFF_TEMP]

# The tester reads in test mode, so the pick is made there; normal
# operation, and every figure, is with the detector off.
set trim [bitra::bench::trim_search $folder]
dict with trim {}
set rows [bitra::bench::trimmed_rows $folder $search $off $code $temp]
set steps [bitra::bench::code_step_figure $off $on]

puts "code = $code"
puts [format "s21_centre_db = %.4f" [dict get $rows s21_centre_db]]
puts [format "centre_error_ghz = %.4f" [dict get $rows centre_error_ghz]]
puts [format "s11_max_db = %.4f" [dict get $rows s11_max_db]]
puts [format "nf_db = %.4f" [dict get $rows nf_db]]
puts [format "mid_centre_ghz = %.4f" [dict get $off 8 centre]]
puts [format "code_step_db_per_ghz = %.4f" [dict get $steps worst]]

# Log
lassign [dict get $search currents] stage1 stage2
puts [format "# stage currents at code 8, detector off: stage 1 %.3f mA, stage 2 %.3f mA" $stage1 $stage2]
puts [format "# detector state moves the centre of code %d by %+.3f GHz (on %.3f, off %.3f GHz)" $code \
    [expr {[dict get $on $code centre] - [dict get $off $code centre]}] \
    [dict get $on $code centre] [dict get $off $code centre]]
puts [format "# worst code step %.3f dB/GHz between codes %d and %d, detector %s" [dict get $steps worst] \
    {*}[dict get $steps pair] [dict get $steps state]]
foreach state {off on} {
    foreach row [dict get $steps $state rows] {
        lassign $row low high df dp ratio
        puts [format "# code step %2d-%-2d detector %-3s centre %+.3f GHz peak %+.3f dB, %.3f dB/GHz" \
            $low $high $state $df $dp $ratio]
    }
}
foreach line [bitra::bench::route_log] {
    puts $line
}
for {set each 0} {$each < 16} {incr each} {
    puts [format "# code %2d  off: centre %.3f GHz peak %.3f dB  on: centre %.3f GHz peak %.3f dB at 40 GHz %.4f dB" \
        $each [dict get $off $each centre] [dict get $off $each peak] \
        [dict get $on $each centre] [dict get $on $each peak] [dict get $on $each at40]]
}
