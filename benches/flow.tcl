# Stock OpenROAD flow of the controller: routing violations and slack at both corners

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require bitra::bench 1.0
package require bitra::flow 1.0

set folder [bitra::bench::env SIGNOFF_DIR]

if {[catch {exec tclsh [file join $root flow flow.tcl] $folder 2>@1} message]} {
    puts stderr $message
    exit 1
}

set base [file join ihp-sg13g2 bitra_ctrl base]
set slack_logs {}
foreach corner {slow fast} {
    dict set slack_logs $corner [file join $folder slack_$corner.log]
}
if {[catch {bitra::flow::figures [file join $folder logs $base 5_2_route.log] \
        [file join $folder reports $base 5_route_drc.rpt] $slack_logs} figures]} {
    puts stderr $figures
    exit 1
}

puts "violations = [dict get $figures violations]"
puts "setup_slack_ns = [dict get $figures setup_slack_ns]"
puts "hold_slack_ns = [dict get $figures hold_slack_ns]"

# Log
puts "# $message"
puts [format "# detailed router %d, antenna %d" [dict get $figures routing] [dict get $figures antenna]]
dict for {corner readings} [dict get $figures corners] {
    puts "# $corner: setup [dict get $readings setup] ns, hold [dict get $readings hold] ns"
}
puts "# worst setup at [dict get $figures setup_corner], worst hold at [dict get $figures hold_corner]"
