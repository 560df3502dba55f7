# Closed form of the route layers against the Palace field solver

package require tcltest 2.5
namespace eval ::bitra_palace_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable venv [file join $root build venv]
    variable table [file join $root tests cases derive routes.txt]
    lappend ::auto_path [file join $root lib]
    package require bitra::routes 1.0

    # Layer and width of every drawn route
    proc pairs {} {
        variable table
        set pairs {}
        foreach entry [bitra::routes::read_table $table] {
            lappend pairs [list [dict get $entry layer] [format %.2f [dict get $entry width]]]
        }
        lsort -unique $pairs
    }

    # C' and C0' of the cross-section on the kit's stack, in F/m
    proc solve {layer width} {
        variable root
        variable venv
        set python [file join $venv bin python]
        set palace [file join $venv bin palace]
        foreach tool [list $python $palace] {
            if {![file executable $tool]} {
                error "$tool is missing: make venv builds it"
            }
        }
        set folder [file join [temporaryDirectory] palace ${layer}_$width]
        file delete -force $folder
        set section [bitra::routes::section $layer]
        set arguments [list --out $folder --width $width --bottom [dict get $section height] \
            --thickness [dict get $section thickness] --palace $palace]
        foreach layer_span [dict get $section dielectrics] {
            lappend arguments --layer {*}$layer_span
        }
        set output [exec $python [file join $root scripts palace_line.py] {*}$arguments 2>@1]
        set result [lindex [split [string trim $output] \n] end]
        if {[llength $result] != 2 || ![string is double -strict [lindex $result 0]]
                || ![string is double -strict [lindex $result 1]]} {
            error "palace_line.py gave no \"C' C0'\" line: $output"
        }
        file delete -force $folder
        return $result
    }

    foreach pair [pairs] {
        lassign $pair layer width
        test palace-$layer-$width "C' and L' of $layer at $width um agree with the solver within 3 %" -body {
            lassign [solve $layer $width] capacitance vacuum
            set speed 299792458.0
            set inductance [expr {1.0 / ($speed * $speed * $vacuum)}]
            set line [bitra::routes::per_length $layer $width]
            set c_off [expr {[dict get $line c] / $capacitance - 1.0}]
            set l_off [expr {[dict get $line l] / $inductance - 1.0}]
            set report [format "%s %s um: solver C' %.2f pF/m L' %.2f nH/m, closed form %+.2f %% and %+.2f %%" \
                $layer $width [expr {$capacitance * 1e12}] [expr {$inductance * 1e9}] \
                [expr {$c_off * 100}] [expr {$l_off * 100}]]
            puts "palace $report"
            if {abs($c_off) > 0.03 || abs($l_off) > 0.03} {
                error $report
            }
            return ok
        } -result ok
    }

    catch {file delete [file join [temporaryDirectory] palace]}
    cleanupTests
}
namespace delete ::bitra_palace_test
