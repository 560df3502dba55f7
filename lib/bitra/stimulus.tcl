# Transient stimulus for the trim controller in ngspice d_cosim

package require Tcl 8.6
package provide bitra::stimulus 1.0

namespace eval bitra::stimulus {
    namespace export sources cosim buffers logic reset_done readback_times write_done

    # Times in ps, so that the edges add up exactly
    variable period 10000
    variable edge 50
    variable source_ohms 50

    # Settling allowance after the clock edge that loads the held code. It
    # covers the d_cosim output delay, the bridge edge and a buf_4 driving
    # 0.3 pF to 90 % of 1.08 V, 1.1 ns after the edge at ss, -40 and 125 C.
    variable settle 3000

    # Clock-to-output of the register in d_cosim, near the kit's dfrbp at
    # typical. The model's own default is 1 ns.
    variable output_delay 200

    variable pins {clk rst_n test_mode cfg_en cfg_data}
}

# Checks

proc bitra::stimulus::Bit {what value} {
    if {$value ni {0 1}} {
        error "bitra::stimulus: $what must be 0 or 1, not \"$value\""
    }
    return $value
}

proc bitra::stimulus::Code {code} {
    if {![regexp {^[0-9]{1,2}$} $code] || [scan $code %d] > 15} {
        error "bitra::stimulus: code must be an integer from 0 to 15, not \"$code\""
    }
    scan $code %d
}

proc bitra::stimulus::Node {what name} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $name]} {
        error "bitra::stimulus: $what \"$name\" is not a plain SPICE node name"
    }
    return $name
}

# Sequence in clock periods: reset released at 1.5, cfg_en high from 2.5 to
# 7.5 with one bit a period, data changing on the falling clock edge and
# sampled on the rising one, the held code loaded at 8. The clock stops low
# after the edge at 9, so the window a bench places later is free of digital
# edges.

proc bitra::stimulus::Times {} {
    variable period
    set half [expr {$period / 2}]
    dict create \
        reset [expr {3 * $half}] \
        enable [expr {5 * $half}] \
        disable [expr {15 * $half}] \
        update [expr {8 * $period}] \
        last_edge [expr {9 * $period}]
}

proc bitra::stimulus::Ns {ps} {
    set text [format %.3f [expr {$ps / 1000.0}]]
    regsub {\.?0+$} $text {} text
    return ${text}n
}

# A PWL from a start level and a list of {time level} steps, each a ramp of
# one edge that starts at its time.

proc bitra::stimulus::Pwl {name node start steps} {
    variable edge
    variable source_ohms
    set points [list 0 $start]
    set level $start
    foreach step $steps {
        lassign $step time next
        if {$next eq $level} {
            continue
        }
        lappend points [Ns $time] $level [Ns [expr {$time + $edge}]] $next
        set level $next
    }
    set lines [list "V$name ${node}_source 0 pwl("]
    foreach {time value} $points {
        if {[string length [lindex $lines end]] > 70} {
            lappend lines "+"
        }
        lset lines end "[lindex $lines end] $time $value"
    }
    lset lines end "[lindex $lines end] )"
    lappend lines "R$name ${node}_source $node $source_ohms"
    return $lines
}

# Sources. The write of {det_req, code} goes out MSB first. Levels are
# 0 and {vdig}, so the bench's own supply parameter sets the swing.

proc bitra::stimulus::sources {code det_req test_mode} {
    variable period
    set code [Code $code]
    Bit det_req $det_req
    Bit test_mode $test_mode
    set times [Times]
    set high "{vdig}"
    set half [expr {$period / 2}]

    set clock {}
    for {set time $period} {$time <= [dict get $times last_edge]} {incr time $period} {
        lappend clock [list $time $high] [list [expr {$time + $half}] 0]
    }

    set word [expr {($det_req << 4) | $code}]
    set data {}
    set time [dict get $times enable]
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend data [list $time [expr {($word >> $bit) & 1 ? $high : 0}]]
        incr time $period
    }
    lappend data [list [dict get $times disable] 0]

    set reset [dict get $times reset]
    set lines [list "* Controller inputs, code $code det_req $det_req test_mode $test_mode"]
    lappend lines {*}[Pwl clk clk 0 $clock]
    lappend lines {*}[Pwl rst_n rst_n 0 [list [list $reset $high]]]
    lappend lines {*}[Pwl test_mode test_mode 0 [list [list $reset [expr {$test_mode ? $high : 0}]]]]
    lappend lines {*}[Pwl cfg_en cfg_en 0 [list \
        [list [dict get $times enable] $high] [list [dict get $times disable] 0]]]
    lappend lines {*}[Pwl cfg_data cfg_data 0 $data]
    return $lines
}

# The RTL in d_cosim between its bridges. The input bridge has a single
# threshold because a band of unknown state would turn each clock edge into
# two posedges (0 to x, then x to 1) and shift twice. The output bridge drives
# trim_d3..trim_d0 and det_en_d for bitra_ctrl_io, and cfg_out directly.
#
# ngspice lowers the case of sim_args, so vvp must be a lower-case path,
# relative to the folder ngspice runs in. Callers link the compiled RTL there
# (for example ctrl.vvp -> build/rtl/bitra_ctrl.vvp).

proc bitra::stimulus::cosim {vvp {cfg_out cfg_out}} {
    variable pins
    variable edge
    variable output_delay
    if {$vvp eq "" || ![regexp {^[a-z0-9_./-]+$} $vvp]} {
        error "bitra::stimulus: vvp path \"$vvp\" must be lower case with no spaces or quotes, because ngspice lowers the case of sim_args (link the .vvp to such a path)"
    }
    Node cfg_out $cfg_out

    set events {}
    foreach pin $pins {
        lappend events ctrl_$pin
    }
    set outputs {ctrl_cfg_out ctrl_det_en ctrl_trim3 ctrl_trim2 ctrl_trim1 ctrl_trim0}
    set levels [list $cfg_out det_en_d trim_d3 trim_d2 trim_d1 trim_d0]
    set ramp [Ns $edge]

    list \
        "* Controller RTL in d_cosim" \
        "actrl_in \[[join $pins]\] \[[join $events]\] bitra_ctrl_in" \
        "actrl \[[join $events]\] \[[join $outputs]\] bitra_ctrl_rtl" \
        "actrl_out \[[join $outputs]\] \[[join $levels]\] bitra_ctrl_out" \
        ".model bitra_ctrl_in adc_bridge(in_low={vdig/2} in_high={vdig/2} rise_delay=1p fall_delay=1p)" \
        ".model bitra_ctrl_rtl d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\] delay=[Ns $output_delay]" \
        ".model bitra_ctrl_out dac_bridge(out_low=0 out_high={vdig} out_undef={vdig/2} t_rise=$ramp t_fall=$ramp)"
}

# The output buffers. trim is a list of four nodes, trim3 first.

proc bitra::stimulus::buffers {trim det_en {vdig vdig} {vss vss}} {
    if {[llength $trim] != 4} {
        error "bitra::stimulus: trim needs four node names (trim3 first), got \"$trim\""
    }
    set nodes {}
    foreach node $trim {
        lappend nodes [Node "trim node" $node]
    }
    if {[llength [lsort -unique [string tolower $nodes]]] != 4} {
        error "bitra::stimulus: trim node names must differ, got \"$trim\""
    }
    Node det_en $det_en
    Node vdig $vdig
    Node vss $vss
    list "* Controller output buffers" \
        "Xctrl_io trim_d3 trim_d2 trim_d1 trim_d0 det_en_d [join $nodes] $det_en $vdig $vss bitra_ctrl_io"
}

# Sources, RTL and buffers together

proc bitra::stimulus::logic {code det_req test_mode vvp trim det_en {cfg_out cfg_out}} {
    concat [sources $code $det_req $test_mode] [cosim $vvp $cfg_out] [buffers $trim $det_en]
}

# Times in seconds for placing checks and later events

proc bitra::stimulus::reset_done {} {
    variable settle
    expr {([dict get [Times] reset] + $settle) / 1e12}
}

proc bitra::stimulus::write_done {} {
    variable settle
    expr {([dict get [Times] update] + $settle) / 1e12}
}

# cfg_out carries the old code, det_req first, a quarter period before each
# of the five rising edges that sample the written bits.

proc bitra::stimulus::readback_times {} {
    variable period
    set times {}
    set first [expr {[dict get [Times] enable] + $period / 4}]
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend times [expr {($first + $bit * $period) / 1e12}]
    }
    return $times
}
