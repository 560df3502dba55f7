# The controller's held word in the macro's schematic: each switch line traced
# back to its flip-flop, and the keepers that store a word in those flip-flops

package require Tcl 8.6
package provide bitra::register 1.0

namespace eval bitra::register {
    # The slave-latch node of each flip-flop cell that sits at Q's level. The
    # clock is held low in the AC benches, so the slave latch holds the word.
    variable storage {
        sg13g2_dfrbpq_1 net5
    }
    variable outputs {Q Q_N X Y}
    # Switch lines of the word, and the bit of code or det each one carries
    variable lines {t0 {code 0} t1 {code 1} t2 {code 2} t3 {code 3} det_en {det 0}}
}

proc bitra::register::Fail {message} {
    return -code error -errorcode {BITRA REGISTER} "bitra::register: $message"
}

# Subcircuits of a SPICE text: ports and instances (name, nets, cell)
proc bitra::register::read_subckts {text} {
    set joined [regsub -all {\n\+} $text " "]
    set subckts [dict create]
    set current ""
    set number 0
    foreach line [split $joined \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {$words eq {} || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt"} {
            if {[llength $words] < 2} {
                Fail "line $number: a .subckt with no name"
            }
            set current [lindex $words 1]
            dict set subckts $current ports [lsearch -all -inline -not -glob [lrange $words 2 end] *=*]
            dict set subckts $current instances {}
        } elseif {$key eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string index $key 0] eq "x"} {
            set nets [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
            if {[llength $nets] < 2} {
                Fail "line $number: instance [lindex $words 0] has no nets and cell"
            }
            dict with subckts $current {
                lappend instances [list [lindex $words 0] [lrange $nets 0 end-1] [lindex $nets end]]
            }
        }
    }
    return $subckts
}

# Pin to net of an instance, by its cell's port list
proc bitra::register::Pins {instance cells} {
    lassign $instance name nets cell
    if {![dict exists $cells $cell ports]} {
        Fail "cell $cell of $name is not defined"
    }
    set ports [dict get $cells $cell ports]
    if {[llength $ports] != [llength $nets]} {
        Fail "$name has [llength $nets] nets, its cell $cell [llength $ports] ports"
    }
    set pins [dict create]
    foreach port $ports net $nets {
        dict set pins $port $net
    }
    return $pins
}

# The flip-flop behind one net: {instance cell polarity}, where polarity is 1
# when the net follows the flip-flop's Q and 0 when it is Q's complement.
# Buffers pass a net on, inverters flip it, and an AND gate with one input
# among gating passes the other.
proc bitra::register::trace {instances cells net {gating {}}} {
    set polarity 1
    for {set step 0} {$step < 16} {incr step} {
        set drivers {}
        foreach instance $instances {
            dict for {port other} [Pins $instance $cells] {
                variable outputs
                if {$other eq $net && $port in $outputs} {
                    lappend drivers [list $instance $port]
                }
            }
        }
        if {[llength $drivers] != 1} {
            Fail "net $net has [llength $drivers] drivers, not one"
        }
        lassign [lindex $drivers 0] instance port
        lassign $instance name - cell
        set pins [Pins $instance $cells]
        variable storage
        if {[dict exists $storage $cell]} {
            if {$port eq "Q_N"} {
                set polarity [expr {1 - $polarity}]
            }
            return [list $name $cell $polarity]
        }
        switch -glob -- $cell {
            sg13g2_buf_* {
                set net [dict get $pins A]
            }
            sg13g2_inv_* {
                set net [dict get $pins A]
                set polarity [expr {1 - $polarity}]
            }
            sg13g2_and2_* {
                set inputs [list [dict get $pins A] [dict get $pins B]]
                set free [lmap input $inputs {
                    expr {[Buffered $instances $cells $input] in $gating ? [continue] : $input}
                }]
                if {[llength $free] != 1} {
                    Fail "$name ($cell) on the path of $net is gated by neither input"
                }
                set net [lindex $free 0]
            }
            default {
                Fail "$name ($cell) on the path of $net is no buffer, inverter, gate or flip-flop"
            }
        }
    }
    Fail "net $net leads through more than 16 cells"
}

# The net that a chain of buffers (the flow's input buffers) repeats
proc bitra::register::Buffered {instances cells net} {
    for {set step 0} {$step < 16} {incr step} {
        set source ""
        foreach instance $instances {
            if {![string match sg13g2_buf_* [lindex $instance 2]]} {
                continue
            }
            set pins [Pins $instance $cells]
            if {[dict get $pins X] eq $net} {
                set source [dict get $pins A]
            }
        }
        if {$source eq ""} {
            return $net
        }
        set net $source
    }
    Fail "net $net repeats more than 16 buffers"
}

# Flip-flops of the word in the macro's schematic. The controller is the one
# instance of bitra_macro whose cell holds flip-flops; each switch line is
# followed from the macro's net into it.
proc bitra::register::word_flops {schematic kit} {
    variable lines
    set subckts [read_subckts $schematic]
    set cells [dict merge [read_subckts $kit] $subckts]
    if {![dict exists $subckts bitra_macro]} {
        Fail "the schematic holds no bitra_macro"
    }
    set found {}
    foreach instance [dict get $subckts bitra_macro instances] {
        lassign $instance name nets cell
        if {![dict exists $subckts $cell]} {
            continue
        }
        set holds 0
        foreach inner [dict get $subckts $cell instances] {
            variable storage
            incr holds [dict exists $storage [lindex $inner 2]]
        }
        if {$holds > 0} {
            lappend found $instance
        }
    }
    if {[llength $found] != 1} {
        Fail "bitra_macro has [llength $found] instances that hold flip-flops, not one"
    }
    lassign [lindex $found 0] block nets cell
    set ports [dict get $subckts $cell ports]
    set inner [dict create]
    foreach port $ports net $nets {
        dict set inner $net $port
    }
    set gating {}
    if {[dict exists $inner test_mode]} {
        set gating [list [dict get $inner test_mode]]
    }
    set flops [dict create]
    dict for {line bit} $lines {
        if {![dict exists $inner $line]} {
            Fail "switch line $line does not reach the controller $block"
        }
        lassign [trace [dict get $subckts $cell instances] $cells [dict get $inner $line] $gating] \
            name flop polarity
        dict set flops $line [dict create block $block instance $name cell $flop polarity $polarity bit $bit]
    }
    return $flops
}

# A schematic path as the flat extracted netlist names it: levels joined by
# underscores, dots in names turned to underscores, all in lower case
proc bitra::register::flat_name {path} {
    string tolower [string map {. _} [join $path _]]
}

# Every word of a netlist, as a dict for lookups
proc bitra::register::Words {netlist} {
    set nodes [dict create]
    foreach word [regexp -all -inline {\S+} $netlist] {
        dict set nodes $word 1
    }
    return $nodes
}

# Keepers that store the word of .param code and det: for each flip-flop of
# the word, a source at the stored level through a resistance onto the slave
# latch's node that follows Q, as lines to go into the flat netlist of the
# macro, whose ground port is ground. ngspice lets go of nodesets when it
# falls back to gmin stepping, so a latch left to itself could come up in
# whichever state the stepping finds.
proc bitra::register::keepers {flops supply ground netlist {resistance 1k}} {
    variable storage
    set nodes [Words $netlist]
    set out {}
    set index 0
    dict for {line flop} $flops {
        dict with flop {}
        lassign $bit param position
        if {$param eq "code"} {
            set weight [expr {1 << $position}]
            set level "(floor(code/$weight)-2*floor(code/[expr {2 * $weight}]))"
        } else {
            set level "($param)"
        }
        set flat [flat_name [list $block $instance [dict get $storage $cell]]]
        if {![dict exists $nodes $flat]} {
            Fail "node $flat of $line's flip-flop is not in the extracted netlist"
        }
        set value [expr {$polarity ? "$supply*$level" : "$supply*(1-$level)"}]
        lappend out "Rkeep$index $flat keep$index $resistance" "Vkeep$index keep$index $ground \{$value\}"
        incr index
    }
    return $out
}

# Levels of the same keepers for one word, in their order, so that a session
# can alter them to another word without a new parse
proc bitra::register::keeper_levels {flops supply code det} {
    set levels {}
    dict for {line flop} $flops {
        dict with flop {}
        lassign $bit param position
        if {$param ni {code det}} {
            Fail "$line carries a bit of $param, which is neither code nor det"
        }
        set held [expr {([set $param] >> $position) & 1}]
        lappend levels [expr {($polarity ? $held : !$held) * $supply}]
    }
    return $levels
}

# The controller's flip-flops outside the word, as {block instance cell}
proc bitra::register::idle_flops {schematic flops} {
    variable storage
    set subckts [read_subckts $schematic]
    set word {}
    set block ""
    dict for {line flop} $flops {
        set block [dict get $flop block]
        lappend word [dict get $flop instance]
    }
    set cell ""
    foreach instance [dict get $subckts bitra_macro instances] {
        if {[lindex $instance 0] eq $block} {
            set cell [lindex $instance 2]
        }
    }
    if {$cell eq "" || ![dict exists $subckts $cell]} {
        Fail "the word's controller $block is not in the schematic"
    }
    set idle {}
    foreach inner [dict get $subckts $cell instances] {
        lassign $inner name - kind
        if {[dict exists $storage $kind] && $name ni $word} {
            lappend idle [list $block $name $kind]
        }
    }
    return $idle
}

# Keepers that hold the slave latch of each idle flip-flop at 0 (Q low).
# Left free, these latches come up in whichever state gmin stepping finds,
# and two operating points of the same word then differ in the controller.
proc bitra::register::idle_keepers {idle ground netlist {resistance 1k}} {
    variable storage
    set nodes [Words $netlist]
    set out {}
    set index 0
    foreach flop $idle {
        lassign $flop block instance cell
        set flat [flat_name [list $block $instance [dict get $storage $cell]]]
        if {![dict exists $nodes $flat]} {
            Fail "node $flat of idle flip-flop $instance is not in the extracted netlist"
        }
        lappend out "Ridle$index $flat $ground $resistance"
        incr index
    }
    return $out
}
