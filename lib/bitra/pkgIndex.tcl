package ifneeded bitra::network 1.0 [list source [file join $dir network.tcl]]
package ifneeded bitra::stimulus 1.0 [list source [file join $dir stimulus.tcl]]
package ifneeded bitra::measure 1.0 [list source [file join $dir measure.tcl]]
package ifneeded bitra::bench 1.0 [list source [file join $dir bench.tcl]]
