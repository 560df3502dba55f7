# BITRA trim search: AC over the codes, pick by S21 at 40 GHz

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require bitra::bench 1.0

set folder [bitra::bench::env SIGNOFF_DIR]
set temp [bitra::bench::env SIGNOFF_TEMP]

set search [bitra::bench::ac_search $folder]
set figures [bitra::bench::code_figures $search]
set code [bitra::bench::pick_code $figures]

# Figures at the picked code
set centre [dict get $figures $code centre]
if {[dict get $figures $code at_edge]} {
    error "the peak of S21 at code $code lies at the edge of the 30 to 50 GHz sweep"
}
puts "code = $code"
puts [format "s21_centre_db = %.4f" [dict get $figures $code peak]]
puts [format "centre_error_ghz = %.4f" [expr {abs($centre - 40.0)}]]
puts [format "s11_max_db = %.4f" [bitra::bench::s11_worst $search $code]]
puts [format "nf_db = %.4f" [bitra::bench::noise_figure $folder $code $temp]]
puts [format "mid_centre_ghz = %.4f" [dict get $figures 8 centre]]

# Per-code table for the log
for {set each 0} {$each < 16} {incr each} {
    puts [format "# code %2d  centre %.3f GHz  peak %.3f dB  at 40 GHz %.3f dB" $each \
        [dict get $figures $each centre] [dict get $figures $each peak] [dict get $figures $each at40]]
}
