# Tests of the table reader of scripts/plot_curves.py, each a case of tests/plot_curves_test.py

package require tcltest 2.5
namespace eval ::bitra_plot_curves_test {
    namespace import ::tcltest::*

    variable script [file join [file dirname [file normalize [info script]]] plot_curves_test.py]

    # A case passes only when unittest exits 0 and closes on OK after running it.
    proc Case {name} {
        variable script
        if {[catch {exec python3 $script -v TableReader.$name 2>@1} output]} {
            return "failed: $output"
        }
        if {![regexp {\nRan 1 test in [0-9.]+s\s+OK\s*$} $output]} {
            return "no verdict: $output"
        }
        return passed
    }

    test plot-curves-1 {a known table with a complex column is read back exactly} -body {
        Case test_known_table
    } -result passed

    test plot-curves-2 {a word, a short row, nan, a missing header and a header alone each fail} -body {
        Case test_garbled_tables
    } -result passed

    test plot-curves-3 {an abscissa that falls fails} -body {
        Case test_falling_abscissa
    } -result passed

    test plot-curves-4 {a missing file and an empty one fail} -body {
        Case test_missing_and_empty
    } -result passed

    test plot-curves-5 {a garbled table exits non-zero and writes no PNG} -body {
        Case test_plot_fails_without_png
    } -result passed

    test plot-curves-6 {a run without the extracted core is refused} -body {
        Case test_schematic_run_refused
    } -result passed

    test plot-curves-7 {a run with the routes inserted says so in its title} -body {
        Case test_routes_named
    } -result passed

    cleanupTests
}
namespace delete ::bitra_plot_curves_test
