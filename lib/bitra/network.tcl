# Complex arithmetic and a small complex nodal solver

package require Tcl 8.6
package provide bitra::network 1.0

namespace eval bitra::network {
    namespace export real imag add sub mul div inverse scale magnitude phase \
        resistor capacitor inductor series star_delta matrix stamp inject solve
}

# Complex numbers are two-element lists {re im}

proc bitra::network::real {z} { lindex $z 0 }
proc bitra::network::imag {z} { lindex $z 1 }

proc bitra::network::add {args} {
    set re 0.0
    set im 0.0
    foreach z $args {
        lassign $z zr zi
        set re [expr {$re + $zr}]
        set im [expr {$im + $zi}]
    }
    list $re $im
}

proc bitra::network::sub {x y} {
    lassign $x xr xi
    lassign $y yr yi
    list [expr {$xr - $yr}] [expr {$xi - $yi}]
}

proc bitra::network::mul {x y} {
    lassign $x xr xi
    lassign $y yr yi
    list [expr {$xr*$yr - $xi*$yi}] [expr {$xr*$yi + $xi*$yr}]
}

proc bitra::network::div {x y} {
    lassign $x xr xi
    lassign $y yr yi
    set d [expr {$yr*$yr + $yi*$yi}]
    if {$d == 0.0} {
        return -code error "complex division by zero"
    }
    list [expr {($xr*$yr + $xi*$yi)/$d}] [expr {($xi*$yr - $xr*$yi)/$d}]
}

proc bitra::network::inverse {z} {
    div {1.0 0.0} $z
}

proc bitra::network::scale {z k} {
    lassign $z zr zi
    list [expr {$zr*$k}] [expr {$zi*$k}]
}

proc bitra::network::magnitude {z} {
    lassign $z zr zi
    expr {hypot($zr, $zi)}
}

proc bitra::network::phase {z} {
    lassign $z zr zi
    expr {atan2($zi, $zr)}
}

# Element admittances at angular frequency w

proc bitra::network::resistor {r} {
    if {$r == 0.0} {
        return -code error "zero resistance has no admittance"
    }
    list [expr {1.0/$r}] 0.0
}

proc bitra::network::capacitor {c w} {
    list 0.0 [expr {$w*$c}]
}

proc bitra::network::inductor {l w {r 0.0}} {
    inverse [list [expr {double($r)}] [expr {$w*$l}]]
}

# Admittances in series; an open element (zero admittance) opens the chain
proc bitra::network::series {args} {
    set z {0.0 0.0}
    foreach y $args {
        if {[lindex $y 0] == 0.0 && [lindex $y 1] == 0.0} {
            return {0.0 0.0}
        }
        set z [add $z [inverse $y]]
    }
    inverse $z
}

# Star to delta: the star node joins a, ground and p through ya, yg, yp.
# Returns the delta admittances {a-p a-ground p-ground}.
proc bitra::network::star_delta {ya yg yp} {
    set s [add $ya $yg $yp]
    if {[lindex $s 0] == 0.0 && [lindex $s 1] == 0.0} {
        return [list {0.0 0.0} {0.0 0.0} {0.0 0.0}]
    }
    list [div [mul $ya $yp] $s] [div [mul $ya $yg] $s] [div [mul $yp $yg] $s]
}

# Nodal matrix of n nodes; node 0 is ground and is never stored
proc bitra::network::matrix {n} {
    set row [lrepeat $n {0.0 0.0}]
    lrepeat $n $row
}

proc bitra::network::stamp {matrixName i j y} {
    upvar 1 $matrixName m
    lassign $y yr yi
    foreach {node} [list $i $j] {
        if {$node > 0} {
            set k [expr {$node - 1}]
            lassign [lindex $m $k $k] mr mi
            lset m $k $k [list [expr {$mr + $yr}] [expr {$mi + $yi}]]
        }
    }
    if {$i > 0 && $j > 0 && $i != $j} {
        set p [expr {$i - 1}]
        set q [expr {$j - 1}]
        lassign [lindex $m $p $q] mr mi
        lset m $p $q [list [expr {$mr - $yr}] [expr {$mi - $yi}]]
        lassign [lindex $m $q $p] mr mi
        lset m $q $p [list [expr {$mr - $yr}] [expr {$mi - $yi}]]
    }
    return
}

# Current source vector; current flows into node
proc bitra::network::inject {vectorName node current} {
    upvar 1 $vectorName v
    if {$node > 0} {
        set k [expr {$node - 1}]
        lassign [lindex $v $k] vr vi
        lassign $current cr ci
        lset v $k [list [expr {$vr + $cr}] [expr {$vi + $ci}]]
    }
    return
}

# Solve m v = rhs by Gaussian elimination with partial pivoting
proc bitra::network::solve {m rhs} {
    set n [llength $m]
    if {[llength $rhs] != $n} {
        return -code error "right-hand side has [llength $rhs] entries for $n nodes"
    }
    for {set k 0} {$k < $n} {incr k} {
        lset m $k end+1 [lindex $rhs $k]
    }

    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        set best -1.0
        for {set i $k} {$i < $n} {incr i} {
            lassign [lindex $m $i $k] ar ai
            set size [expr {hypot($ar, $ai)}]
            if {$size > $best} {
                set best $size
                set pivot $i
            }
        }
        if {$best == 0.0} {
            return -code error "singular nodal matrix at node [expr {$k + 1}]"
        }
        if {$pivot != $k} {
            set row [lindex $m $k]
            lset m $k [lindex $m $pivot]
            lset m $pivot $row
        }

        lassign [lindex $m $k $k] pr pi
        set d [expr {$pr*$pr + $pi*$pi}]
        set ir [expr {$pr/$d}]
        set ii [expr {-$pi/$d}]
        set top [lindex $m $k]
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set row [lindex $m $i]
            lassign [lindex $row $k] ar ai
            if {$ar == 0.0 && $ai == 0.0} {
                continue
            }
            set fr [expr {$ar*$ir - $ai*$ii}]
            set fi [expr {$ar*$ii + $ai*$ir}]
            for {set j $k} {$j <= $n} {incr j} {
                lassign [lindex $top $j] tr ti
                lassign [lindex $row $j] rr ri
                lset row $j [list [expr {$rr - ($fr*$tr - $fi*$ti)}] \
                                 [expr {$ri - ($fr*$ti + $fi*$tr)}]]
            }
            lset m $i $row
        }
    }

    set v [lrepeat $n {0.0 0.0}]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set row [lindex $m $i]
        lassign [lindex $row $n] sr si
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $row $j] ar ai
            if {$ar == 0.0 && $ai == 0.0} {
                continue
            }
            lassign [lindex $v $j] xr xi
            set sr [expr {$sr - ($ar*$xr - $ai*$xi)}]
            set si [expr {$si - ($ar*$xi + $ai*$xr)}]
        }
        lassign [lindex $row $i] dr di
        set d [expr {$dr*$dr + $di*$di}]
        lset v $i [list [expr {($sr*$dr + $si*$di)/$d}] [expr {($si*$dr - $sr*$di)/$d}]]
    }
    return $v
}
