# BITRA drawn core: S21 at the trimmed centre, the pick made with the detector on

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require bitra::bench 1.0

set bitra::bench::target core
set folder [bitra::bench::env SIGNOFF_DIR]

set trim [bitra::bench::trim_search $folder]
dict with trim {}
if {[dict get $off $code at_edge]} {
    error "the peak of S21 at code $code lies at the edge of the 30 to 50 GHz sweep"
}
puts [format "s21_centre_db = %.4f" [dict get $off $code peak]]
puts [format "# picked code %d, centred at %.3f GHz" $code [dict get $off $code centre]]
for {set each 0} {$each < 16} {incr each} {
    puts [format "# code %2d  centre %.3f GHz  peak %.3f dB  at 40 GHz %.4f dB (detector on)" $each \
        [dict get $off $each centre] [dict get $off $each peak] [dict get $on $each at40]]
}
