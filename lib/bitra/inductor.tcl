# Drawn inductors: Touchstone solves, their figures and their models

package require Tcl 8.6
package require bitra::network 1.0
package require bitra::whatif 1.0
package provide bitra::inductor 1.0

namespace eval bitra::inductor {
    namespace export read_table read_solve admittances point solve_figures srf_text band_fit fit_errors model_errors worst \
        bench_model own_model model_q model_text read_models model_admittances

    variable pi 3.14159265358979
    variable z0 50.0
    variable band_hz 40e9
    variable q_spec 15.0

    # The band fit needs at least three points below the self-resonance
    variable fit_points 3

    # Parts in the order of circuits/bitra.spice, each with its instance
    variable parts {lb xlb lsh xlsh le xle ld1 xld1 l1 xl1 l2 xl2 ld2 xld2}

    # Band of the models' fit, the band that the rows judge
    variable fit_band_hz {1e9 110e9}
}

proc bitra::inductor::Fail {message} {
    return -code error -level 2 -errorcode {BITRA INDUCTOR} "inductor: $message"
}

proc bitra::inductor::Read {path} {
    if {![file isfile $path] || [catch {bitra::whatif::Read $path} text]} {
        Fail "$path is not readable"
    }
    return $text
}

proc bitra::inductor::Number {where token} {
    if {[scan $token %g%c value extra] != 1 || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
        Fail "$where: \"$token\" is not a number"
    }
    return $value
}

# Part table (layout/inductor_parts.txt): a dict of name to kind, instance,
# nodes, target (pH), w, s, d, turns, lead and its line, in the table's
# order. A strip has no s and no turns, and takes 0 for both.
proc bitra::inductor::read_table {path} {
    if {![file readable $path]} {
        Fail "$path is not readable"
    }
    set table [dict create]
    set number 0
    foreach line [split [Read $path] \n] {
        incr number
        set words [lindex [split $line #] 0]
        if {[string trim $words] eq ""} {
            continue
        }
        set where "$path line $number"
        if {[llength $words] != 11} {
            Fail "$where: expected 11 columns, found [llength $words]"
        }
        lassign $words name instance first second target kind w s d turns lead
        if {$kind ni {pcell strip}} {
            Fail "$where: kind $kind is neither pcell nor strip"
        }
        set sizes [list target $target w $w d $d lead $lead]
        if {$kind eq "pcell"} {
            lappend sizes s $s turns $turns
        } else {
            set s 0
            set turns 0
        }
        foreach {key value} $sizes {
            if {![string is double -strict $value]} {
                Fail "$where: $key \"$value\" is not a number"
            }
        }
        if {[dict exists $table $name]} {
            Fail "$where: part $name listed twice"
        }
        dict set table $name [dict create kind $kind instance $instance nodes [list $first $second] target $target \
            w $w s $s d $d turns $turns lead $lead line $number]
    }
    if {![dict size $table]} {
        Fail "$path lists no part"
    }
    return $table
}

# Touchstone solve
# Returns a dict with path, freqs (Hz) and s, a list of {s11 s21 s12 s22}
# of complex {re im} at each frequency.

proc bitra::inductor::read_solve {path {fewest 2}} {
    set option ""
    set freqs {}
    set s {}
    set number 0
    foreach line [split [Read $path] \n] {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "!"} {
            continue
        }
        set where "$path line $number"
        if {[string index $text 0] eq "#"} {
            if {$option ne ""} {
                Fail "$where: a second option line"
            }
            if {[llength $freqs]} {
                Fail "$where: the option line follows data"
            }
            if {[join $text] ne "# GHz S RI R 50"} {
                Fail "$where: option line \"$text\", not \"# GHz S RI R 50\""
            }
            set option $text
            continue
        }
        if {$option eq ""} {
            Fail "$where: data before the option line"
        }
        if {[catch {llength $text} count] || $count != 9} {
            Fail "$where: [expr {[string is integer -strict $count] ? $count : "unreadable"}] fields, not 9"
        }
        set values [lmap token $text {Number $where $token}]
        set ghz [lindex $values 0]
        if {$ghz <= 0} {
            Fail "$where: frequency $ghz GHz is not positive"
        }
        if {[llength $freqs] && $ghz * 1e9 <= [lindex $freqs end]} {
            Fail "$where: frequency $ghz GHz does not rise"
        }
        lappend freqs [expr {$ghz * 1e9}]
        lappend s [lmap {re im} [lrange $values 1 end] {list $re $im}]
    }
    if {$option eq ""} {
        Fail "$path has no option line"
    }
    if {[llength $freqs] < $fewest} {
        Fail "$path holds [llength $freqs] frequencies"
    }
    dict create path $path freqs $freqs s $s
}

# S to Y
# With D = (1 + S11)(1 + S22) - S12 S21:
#   Y11 = ((1 - S11)(1 + S22) + S12 S21) / (Z0 D)    Y12 = -2 S12 / (Z0 D)
#   Y22 = ((1 + S11)(1 - S22) + S12 S21) / (Z0 D)    Y21 = -2 S21 / (Z0 D)

proc bitra::inductor::y_from_s {s11 s21 s12 s22} {
    variable z0
    set one {1.0 0.0}
    set product [bitra::network::mul $s12 $s21]
    set d [bitra::network::sub [bitra::network::mul [bitra::network::add $one $s11] [bitra::network::add $one $s22]] $product]
    set d [bitra::network::scale $d $z0]
    if {[bitra::network::magnitude $d] == 0.0} {
        Fail "S gives no admittance matrix"
    }
    set y11 [bitra::network::div [bitra::network::add [bitra::network::mul [bitra::network::sub $one $s11] [bitra::network::add $one $s22]] $product] $d]
    set y22 [bitra::network::div [bitra::network::add [bitra::network::mul [bitra::network::add $one $s11] [bitra::network::sub $one $s22]] $product] $d]
    set y12 [bitra::network::div [bitra::network::scale $s12 -2.0] $d]
    set y21 [bitra::network::div [bitra::network::scale $s21 -2.0] $d]
    list $y11 $y12 $y21 $y22
}

# {y11 y12 y21 y22} at each frequency of a solve
proc bitra::inductor::admittances {solve} {
    lmap row [dict get $solve s] {
        y_from_s {*}$row
    }
}

# Figures
# Every figure is taken at each solve point and interpolated linearly in
# frequency to 40 GHz between the two points around it. Cp, Cn and L_eff
# vary slowly there, so this holds far better than linear interpolation of
# Y itself, which falls as 1/f.

proc bitra::inductor::Omega {hertz} {
    variable pi
    expr {2.0 * $pi * $hertz}
}

proc bitra::inductor::point {hertz y} {
    lassign $y y11 y12 y21 y22
    set w [Omega $hertz]
    if {[bitra::network::magnitude $y12] == 0.0} {
        Fail "Y12 is zero at [expr {$hertz / 1e9}] GHz, so the pins are not joined"
    }
    if {[bitra::network::magnitude $y11] == 0.0} {
        Fail "Y11 is zero at [expr {$hertz / 1e9}] GHz"
    }
    set series [bitra::network::scale [bitra::network::inverse $y12] -1.0]
    set input [bitra::network::inverse $y11]
    set q ""
    if {[lindex $input 0] != 0.0} {
        set q [expr {[lindex $input 1] / [lindex $input 0]}]
    }
    dict create \
        cp [expr {[lindex [bitra::network::add $y11 $y12] 1] / $w}] \
        cn [expr {[lindex [bitra::network::add $y22 $y12] 1] / $w}] \
        l_eff [expr {[lindex $series 1] / $w}] \
        r [lindex $series 0] \
        q $q \
        b11 [lindex $y11 1]
}

proc bitra::inductor::At {freqs values hertz} {
    set below [lindex $freqs 0]
    if {$hertz < $below || $hertz > [lindex $freqs end]} {
        Fail "[expr {$hertz / 1e9}] GHz lies outside the solve's [expr {$below / 1e9}] to [expr {[lindex $freqs end] / 1e9}] GHz"
    }
    foreach f0 [lrange $freqs 0 end-1] f1 [lrange $freqs 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$hertz >= $f0 && $hertz <= $f1} {
            if {$v0 eq "" || $v1 eq ""} {
                Fail "no figure at [expr {$f0 / 1e9}] or [expr {$f1 / 1e9}] GHz to interpolate"
            }
            return [expr {$v0 + ($v1 - $v0) * ($hertz - $f0) / ($f1 - $f0)}]
        }
    }
}

# Lowest rise of Im(Y11) through zero, port 2 grounded: {hertz ""} where
# found, {"" highest_hertz} where the sweep never crosses
proc bitra::inductor::Resonance {freqs points} {
    foreach f0 [lrange $freqs 0 end-1] f1 [lrange $freqs 1 end] p0 [lrange $points 0 end-1] p1 [lrange $points 1 end] {
        set b0 [dict get $p0 b11]
        set b1 [dict get $p1 b11]
        if {$b0 < 0 && $b1 >= 0} {
            return [list [expr {$f0 + ($f1 - $f0) * (-$b0) / ($b1 - $b0)}] ""]
        }
    }
    list "" [lindex $freqs end]
}

# Figures of a part at 40 GHz from its frequencies and admittances: cp,
# cn, l_eff and q, srf (Hz, "" where not crossed) and srf_above (the
# sweep's top where not crossed)
proc bitra::inductor::solve_figures {freqs ys} {
    variable band_hz
    if {[llength $freqs] != [llength $ys]} {
        Fail "[llength $freqs] frequencies against [llength $ys] admittance rows"
    }
    set points [lmap hertz $freqs y $ys {point $hertz $y}]
    set result [dict create]
    foreach name {cp cn l_eff q} {
        dict set result $name [At $freqs [lmap point $points {dict get $point $name}] $band_hz]
    }
    lassign [Resonance $freqs $points] srf above
    dict set result srf $srf
    dict set result srf_above $above
    return $result
}

proc bitra::inductor::srf_text {figures} {
    if {[dict get $figures srf] eq ""} {
        return [format "above %g GHz" [expr {[dict get $figures srf_above] / 1e9}]]
    }
    format "%.1f GHz" [expr {[dict get $figures srf] / 1e9}]
}

# Fit over the band
# L, Cp, Cn and Cx come from a weighted least-squares fit over every solve
# point from 1 to 110 GHz below the part's self-resonance, one branch of the pi at a time. Each pin is a
# capacitor in series with the substrate's resistance, so its elastance 1/C
# is fitted on -w Im(1/(Y11 + Y12)) or -w Im(1/(Y22 + Y12)), and the series
# branch on 1/L_eff = 1/L - w^2 Cx. Each residual is weighted as the
# admittance error it makes over the solve's largest admittance at that
# point, the normalization of the error that the model files state, so every
# point counts by its share of the part's admittance. The pins then count
# most near 110 GHz, where they carry most of it and the benches need them
# most, and little at 1 GHz, where they do not show. We take least squares
# over a minimax fit because it is linear and cannot stall.

proc bitra::inductor::Band {freqs ys} {
    variable fit_band_hz
    lassign $fit_band_hz low high
    if {[lindex $freqs 0] > $low * (1 + 1e-9) || [lindex $freqs end] < $high * (1 - 1e-9)} {
        Fail [format "the solve runs from %g to %g GHz and does not cover the fit's band of %g to %g GHz" \
            [expr {[lindex $freqs 0] / 1e9}] [expr {[lindex $freqs end] / 1e9}] [expr {$low / 1e9}] [expr {$high / 1e9}]]
    }
    set band {}
    foreach hertz $freqs y $ys {
        if {$hertz >= $low * (1 - 1e-9) && $hertz <= $high * (1 + 1e-9)} {
            lappend band $hertz $y
        }
    }
    return $band
}

# Largest |Y| entry of a matrix {y11 y12 y21 y22}
proc bitra::inductor::Largest {y} {
    tcl::mathfunc::max {*}[lmap value $y {bitra::network::magnitude $value}]
}

# Shunt admittances of the pins, Y11 + Y12 and Y22 + Y12
proc bitra::inductor::Shunts {y} {
    lassign $y y11 y12 y21 y22
    list [bitra::network::add $y11 $y12] [bitra::network::add $y22 $y12]
}

# Returns l, cp, cn, cx (at least zero), cx_fit (as fitted), points (in the
# band) and the band's first and last solve frequencies, low and high
proc bitra::inductor::band_fit {freqs ys} {
    variable band_hz
    variable fit_points
    if {[llength $freqs] != [llength $ys]} {
        Fail "[llength $freqs] frequencies against [llength $ys] admittance rows"
    }
    set band [Band $freqs $ys]

    # A pi has one resonance, so above the part's own it cannot follow the
    # track's spread capacitance, and fitted through it the pin capacitance
    # takes the band's compromise (Lb's 31 fF against 17.7 fF at 40 GHz).
    # The fit therefore stops below the self-resonance, and the stated error
    # still covers the whole band.
    lassign [Resonance $freqs [lmap hertz $freqs y $ys {point $hertz $y}]] srf
    if {$srf ne ""} {
        set band [concat {*}[lmap {hertz y} $band {
            if {$hertz >= $srf} continue
            list $hertz $y
        }]]
    }
    set count [expr {[llength $band] / 2}]
    if {$count < $fit_points} {
        Fail "$count solve points in the fit's band below the self-resonance, and the fit needs $fit_points"
    }

    # Weighted sums, w^2 taken over w^2 at 40 GHz to keep them well scaled
    set reference [expr {[Omega $band_hz] ** 2}]
    foreach name {p pp n nn s sx sxx sy sxy} {
        set sum($name) 0.0
    }
    foreach {hertz y} $band {
        set w [Omega $hertz]
        set largest [Largest $y]
        # The pin's elastance -w Im(1/Y) = w B / |Y|^2 is weighted by
        # (|Y|^2 / (w N))^2, and the product is taken whole, so that a point
        # where the pin's susceptance B crosses zero counts as the little it is
        foreach pin {p n} shunt [Shunts $y] {
            set square [expr {[bitra::network::magnitude $shunt] ** 2}]
            set sum($pin) [expr {$sum($pin) + $square * [lindex $shunt 1] / ($w * $largest ** 2)}]
            set sum($pin$pin) [expr {$sum($pin$pin) + ($square / ($w * $largest)) ** 2}]
        }
        # A series branch that turns capacitive below the self-resonance is
        # past what one pi can hold; its own error code lets a caller keep
        # the part lumped rather than stop
        set l_eff [dict get [point $hertz $y] l_eff]
        if {$l_eff <= 0} {
            return -code error -errorcode {BITRA INDUCTOR SERIES_TURN} [format \
                "inductor: its series branch turns capacitive at %g GHz, below its self-resonance, so no pi holds it" \
                [expr {$hertz / 1e9}]]
        }
        set x [expr {$w * $w / $reference}]
        set weight [expr {1.0 / ($w * $largest) ** 2}]
        set sum(s) [expr {$sum(s) + $weight}]
        set sum(sx) [expr {$sum(sx) + $weight * $x}]
        set sum(sxx) [expr {$sum(sxx) + $weight * $x * $x}]
        set sum(sy) [expr {$sum(sy) + $weight / $l_eff}]
        set sum(sxy) [expr {$sum(sxy) + $weight * $x / $l_eff}]
    }
    # Below 1 aF a pin is taken to have no capacitance, which no drawn part
    # lacks
    foreach pin {p n} {
        if {$sum($pin) <= 0 || $sum($pin$pin) < 1e-18 * $sum($pin)} {
            Fail "the fit gives pin $pin no capacitance"
        }
        set c$pin [expr {$sum($pin$pin) / $sum($pin)}]
    }

    # A Cx below zero is the track's own spread capacitance, and L is then
    # fitted alone with no capacitance across the pins
    set determinant [expr {$sum(s) * $sum(sxx) - $sum(sx) ** 2}]
    if {$determinant <= 0} {
        Fail "the band's points do not fix L and Cx"
    }
    set slope [expr {($sum(s) * $sum(sxy) - $sum(sx) * $sum(sy)) / $determinant}]
    set inverse [expr {($sum(sy) - $slope * $sum(sx)) / $sum(s)}]
    set cx_fit [expr {-$slope / $reference}]
    set cx $cx_fit
    if {$cx < 0} {
        set cx 0.0
        set inverse [expr {$sum(sy) / $sum(s)}]
    }
    if {$inverse <= 0} {
        Fail "the fit gives no positive L"
    }
    dict create l [expr {1.0 / $inverse}] cp $cp cn $cn cx $cx cx_fit $cx_fit points $count \
        low [lindex $band 0] high [lindex $band end-1]
}

# Errors
# At each point the error is the largest |Y_model - Y_solve| of the four
# entries over the largest |Y_solve|. The fit's error is taken with the
# solve's own resistances at that point, Re(1/(Y_s - jwCx)) in series with
# L (Y_s = -Y12) and Re(1/(Y11 + Y12)) and Re(1/(Y22 + Y12)) under the pin
# capacitors, so that it measures L and the capacitances alone. A model's
# error is taken with the model's own loss.

# Solve's own resistances at a point against a fit: r of the series branch,
# rp and rn under the pins, and the pins' conductances gp and gn
proc bitra::inductor::Loss {hertz y cx} {
    lassign $y y11 y12 y21 y22
    set w [Omega $hertz]
    set branch [bitra::network::sub [bitra::network::scale $y12 -1.0] [list 0.0 [expr {$w * $cx}]]]
    if {[bitra::network::magnitude $branch] == 0.0} {
        Fail "the series branch is open at [expr {$hertz / 1e9}] GHz"
    }
    set loss [dict create r [lindex [bitra::network::inverse $branch] 0]]
    foreach pin {p n} shunt [Shunts $y] {
        dict set loss g$pin [lindex $shunt 0]
        dict set loss r$pin [expr {[bitra::network::magnitude $shunt] == 0.0 ? 0.0 : [lindex [bitra::network::inverse $shunt] 0]}]
    }
    return $loss
}

proc bitra::inductor::Error {model solved} {
    set worst 0.0
    foreach have $model want $solved {
        set worst [expr {max($worst, [bitra::network::magnitude [bitra::network::sub $have $want]])}]
    }
    expr {$worst / [Largest $solved]}
}

# Fit's error at each band point, as a list of {hertz error}
proc bitra::inductor::fit_errors {freqs ys fit} {
    lmap {hertz y} [Band $freqs $ys] {
        set loss [Loss $hertz $y [dict get $fit cx]]
        set model [dict merge $fit [dict filter $loss key r rp rn]]
        list $hertz [Error [lindex [model_admittances $model [list $hertz]] 0] $y]
    }
}

# Model's error at each band point, as a list of {hertz error}
proc bitra::inductor::model_errors {freqs ys model} {
    lmap {hertz y} [Band $freqs $ys] {
        list $hertz [Error [lindex [model_admittances $model [list $hertz]] 0] $y]
    }
}

# Largest of a list of {hertz error}, as {error hertz}
proc bitra::inductor::worst {errors} {
    if {![llength $errors]} {
        Fail "no error to judge"
    }
    set found [lindex $errors 0]
    foreach pair $errors {
        if {[lindex $pair 1] > [lindex $found 1]} {
            set found $pair
        }
    }
    lreverse $found
}

# Models
# With the second pin grounded Y11 = 1/(R + jwL) + jwC, C = Cp + Cx, and
# Q = Im(1/Y11) / Re(1/Y11) = (wL - wC (R^2 + w^2 L^2)) / R. Q = 15 then
# needs wC R^2 + 15 R - wL (1 - w^2 L C) = 0, whose one positive root
# exists only below the self-resonance, w^2 L C < 1. It is taken in the
# form that stays exact as C goes to zero, where it is wL / 15.

proc bitra::inductor::bench_model {fit} {
    variable band_hz
    variable q_spec
    set w [Omega $band_hz]
    set l [dict get $fit l]
    set c [expr {[dict get $fit cp] + [dict get $fit cx]}]
    set product [expr {$w * $w * $l * $c}]
    if {$product >= 1.0} {
        Fail [format "L %.2f pH with Cp + Cx %.2f fF is at or past its self-resonance at 40 GHz (w^2 L C = %.3f), so no R gives Q %g" \
            [expr {$l * 1e12}] [expr {$c * 1e15}] $product $q_spec]
    }
    set free [expr {$w * $l * (1.0 - $product)}]
    set r [expr {2.0 * $free / ($q_spec + sqrt($q_spec ** 2 + 4.0 * $w * $c * $free))}]
    dict create l $l r $r cp [dict get $fit cp] cn [dict get $fit cn] cx [dict get $fit cx] rp 0.0 rn 0.0 notes {}
}

# The fit with the solve's own loss at 40 GHz: the series branch's
# resistance, and under each pin capacitor the resistor that gives the
# solve's Re(Y11 + Y12) or Re(Y22 + Y12) there. With x = wCr a pin loses
# G = wC x / (1 + x^2), which reaches at most wC / 2, and of the two roots
# the smaller, x = 2g / (1 + sqrt(1 - 4 g^2)) with g = G / wC, is the one of
# a substrate under oxide. A pin whose conductance is not above zero gets no
# resistor, and notes says so.
proc bitra::inductor::own_model {freqs ys fit} {
    variable band_hz
    set w [Omega $band_hz]
    set losses [lmap hertz $freqs y $ys {Loss $hertz $y [dict get $fit cx]}]
    set model [dict create l [dict get $fit l] r [At $freqs [lmap loss $losses {dict get $loss r}] $band_hz] \
        cp [dict get $fit cp] cn [dict get $fit cn] cx [dict get $fit cx] rp 0.0 rn 0.0]
    if {[dict get $model r] < 0} {
        Fail [format "the series resistance at 40 GHz is %.3f ohm, below zero" [dict get $model r]]
    }
    set notes {}
    foreach pin {p n} entry {Y11 Y22} {
        set g [At $freqs [lmap loss $losses {dict get $loss g$pin}] $band_hz]
        set c [dict get $fit c$pin]
        if {$g <= 0} {
            lappend notes [format "Re(%s + Y12) is %.3e S at 40 GHz, so pin %s has no resistor" $entry $g $pin]
            continue
        }
        set ratio [expr {$g / ($w * $c)}]
        if {$ratio > 0.5} {
            Fail [format "pin %s loses %.3e S at 40 GHz, more than a resistor under its %.2f fF can give (wC / 2 = %.3e S)" \
                $pin $g [expr {$c * 1e15}] [expr {$w * $c / 2.0}]]
        }
        dict set model r$pin [expr {2.0 * $ratio / (1.0 + sqrt(1.0 - 4.0 * $ratio ** 2)) / ($w * $c)}]
    }
    dict set model notes $notes
    return $model
}

# Q of a model at a frequency with its second pin grounded
proc bitra::inductor::model_q {model hertz} {
    set y11 [lindex [model_admittances $model [list $hertz]] 0 0]
    set input [bitra::network::inverse $y11]
    if {[lindex $input 0] == 0.0} {
        Fail "the model has no loss at [expr {$hertz / 1e9}] GHz, so no Q"
    }
    expr {[lindex $input 1] / [lindex $input 0]}
}

proc bitra::inductor::model_text {name model} {
    set lines [list ".subckt bitra_part_$name p n sub"]
    lappend lines [format "lind p mid %.6e" [dict get $model l]] \
        [format "rloss mid n %.6e" [dict get $model r]]
    foreach pin {p n} {
        if {[dict get $model r$pin] > 0} {
            lappend lines [format "cpin_%s %s sub_%s %.6e" $pin $pin $pin [dict get $model c$pin]] \
                [format "rsub_%s sub_%s sub %.6e" $pin $pin [dict get $model r$pin]]
        } else {
            lappend lines [format "cpin_%s %s sub %.6e" $pin $pin [dict get $model c$pin]]
        }
    }
    if {[dict get $model cx] > 0} {
        lappend lines [format "cacross p n %.6e" [dict get $model cx]]
    }
    lappend lines ".ends bitra_part_$name"
    join $lines \n
}

# Models of a written file, as a dict of name to {l r cp cn cx rp rn}
proc bitra::inductor::read_models {path} {
    set models [dict create]
    set name ""
    set number 0
    set keys {
        lind.p.mid l rloss.mid.n r cpin_p.p.sub cp cpin_n.n.sub cn cacross.p.n cx
        cpin_p.p.sub_p cp rsub_p.sub_p.sub rp cpin_n.n.sub_n cn rsub_n.sub_n.sub rn
    }
    foreach line [split [Read $path] \n] {
        incr number
        set words [string tolower [string trim $line]]
        if {$words eq "" || [string index $words 0] eq "*"} {
            continue
        }
        set where "$path line $number"
        if {[lindex $words 0] eq ".subckt"} {
            if {![regexp {^bitra_part_(\w+)$} [lindex $words 1] -> name] || [lrange $words 2 end] ne {p n sub}} {
                Fail "$where: no bitra_part_NAME p n sub"
            }
            set model [dict create l "" r "" cp 0.0 cn 0.0 cx 0.0 rp 0.0 rn 0.0]
            set seen {}
            continue
        }
        if {$name eq ""} {
            Fail "$where: an element outside a part"
        }
        if {[lindex $words 0] eq ".ends"} {
            if {[dict get $model l] eq "" || [dict get $model r] eq ""} {
                Fail "$where: bitra_part_$name has no L or no R"
            }
            # A pin's resistor and its capacitor come as a pair
            foreach pin {p n} {
                if {("cpin_$pin.$pin.sub_$pin" in $seen) != ("rsub_$pin.sub_$pin.sub" in $seen)} {
                    Fail "$where: bitra_part_$name has cpin_$pin or rsub_$pin on sub_$pin alone"
                }
            }
            dict set models $name $model
            set name ""
            continue
        }
        if {[llength $words] != 4} {
            Fail "$where: not one two-pin element"
        }
        lassign $words element a b value
        if {![dict exists $keys $element.$a.$b]} {
            Fail "$where: unknown element $element $a $b"
        }
        if {"$element.$a.$b" in $seen} {
            Fail "$where: a second $element"
        }
        lappend seen $element.$a.$b
        dict set model [dict get $keys $element.$a.$b] [Number $where $value]
    }
    if {$name ne ""} {
        Fail "$path: bitra_part_$name has no .ends"
    }
    return $models
}

# Admittances of a model at the given frequencies. A pin with a resistor
# under its capacitor takes the two in series.
proc bitra::inductor::model_admittances {model freqs} {
    set model [dict merge {rp 0.0 rn 0.0} $model]
    lmap hertz $freqs {
        set w [Omega $hertz]
        set series [bitra::network::add [bitra::network::inductor [dict get $model l] $w [dict get $model r]] \
            [bitra::network::capacitor [dict get $model cx] $w]]
        set shunts [lmap pin {p n} {
            set shunt [bitra::network::capacitor [dict get $model c$pin] $w]
            if {[dict get $model r$pin] != 0 && [dict get $model c$pin] > 0} {
                set shunt [bitra::network::series $shunt [bitra::network::resistor [dict get $model r$pin]]]
            }
            set shunt
        }]
        set y11 [bitra::network::add [lindex $shunts 0] $series]
        set y22 [bitra::network::add [lindex $shunts 1] $series]
        set y12 [bitra::network::scale $series -1.0]
        list $y11 $y12 $y12 $y22
    }
}
