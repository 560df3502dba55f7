# BITRA control logic in Icarus: the self-checking bench and the reset test

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require bitra::bench 1.0
package require bitra::logic 1.0

set folder [bitra::bench::env SIGNOFF_DIR]
set rtl [file join $root rtl bitra_ctrl.sv]
set sources [file join $root benches logic]

set testbenches [list \
    bitra_ctrl_tb [list $rtl $sources/bitra_ctrl_ref.sv $sources/bitra_ctrl_tb.sv] \
    bitra_ctrl_reset_tb [list $rtl $sources/bitra_ctrl_reset_tb.sv]]
set logs [dict create]
dict for {testbench files} $testbenches {
    bitra::logic::run $folder $testbench.compile.log iverilog -g2012 -Wall \
        -s $testbench -o $testbench.vvp {*}$files
    dict set logs $testbench [bitra::logic::run $folder $testbench.log vvp -n $testbench.vvp]
}

# Wrong output bits of the reset test count as failures
set figures [bitra::logic::figures [dict get $logs bitra_ctrl_tb] [dict get $logs bitra_ctrl_reset_tb]]
puts "# bitra_ctrl_tb: [dict get $figures checks] checks"
puts "# bitra_ctrl_reset_tb: [dict get $figures samples] samples of six output bits"
puts "failures = [dict get $figures failures]"
puts "unknown_outputs = [dict get $figures unknown_outputs]"
