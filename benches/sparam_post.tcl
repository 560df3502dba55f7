# BITRA S-parameter figures: rejection at 64 GHz, Rollett K and |Delta|, every code

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require bitra::bench 1.0

set folder [bitra::bench::env SIGNOFF_DIR]

for {set code 0} {$code < 16} {incr code} {
    set table [bitra::measure::read_table [file join $folder sparam_$code.data]]
    set freqs {}
    foreach hertz [bitra::measure::column $table frequency] {
        lappend freqs [expr {$hertz / 1e9}]
    }
    foreach name {s_1_1 s_1_2 s_2_1 s_2_2} {
        set $name [bitra::measure::complex_column $table $name]
    }

    # Rejection against the passband peak of this code
    set band {}
    set band_db {}
    foreach freq $freqs value $s_2_1 {
        if {$freq >= 30.0 && $freq <= 50.0} {
            lappend band $freq
            lappend band_db [bitra::measure::cdb $value]
        }
    }
    set centre [bitra::measure::peak $band $band_db]
    if {[dict get $centre at_edge]} {
        error "code $code: the S21 peak lies at the edge of the 30 to 50 GHz band"
    }
    set s21_db {}
    foreach value $s_2_1 {
        lappend s21_db [bitra::measure::cdb $value]
    }
    set at64 [bitra::measure::interpolate $freqs $s21_db 64.0]
    set rejection [bitra::measure::rejection [dict get $centre y] $at64]

    set stability [bitra::measure::stability $freqs $s_1_1 $s_1_2 $s_2_1 $s_2_2]
    puts [format "rejection_db = %.4f" $rejection]
    puts [format "k_min = %.5f" [dict get $stability k_min]]
    puts [format "delta_max = %.5f" [dict get $stability delta_max]]
    puts [format "# code %2d  centre %.3f GHz  K min %.3f at %.1f GHz  |Delta| max %.3f at %.1f GHz" $code \
        [dict get $centre x] [dict get $stability k_min] [dict get $stability k_min_freq] \
        [dict get $stability delta_max] [dict get $stability delta_max_freq]]
}
