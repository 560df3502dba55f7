# Measurement arithmetic for the BITRA benches

package require Tcl 8.6
package require bitra::network 1.0
package provide bitra::measure 1.0

namespace eval bitra::measure {
    namespace export read_table column complex_column cabs cdb cmul cdiv csub worst mean_step \
        interpolate peak pick neighbours confirm resolution step_reach step_decides rollett stability \
        rejection band_max code_map noise_figure period_mean tone_amplitude

    # Trim codes of the 4-bit bank
    variable codes 16

    variable boltzmann 1.380649e-23
    variable reference_kelvin 290.0
}

# Checks

proc bitra::measure::Fail {where message} {
    return -code error -level 2 -errorcode [list BITRA MEASURE $where] "$where: $message"
}

proc bitra::measure::Finite {value} {
    if {[catch {expr {abs($value) <= 1.7976931348623157e308}} finite]} {
        return 0
    }
    return $finite
}

# Decimal only, so that ngspice's "nan" and "inf" and stray words are refused
# and a field such as 010 reads as ten.
proc bitra::measure::Number {where what token} {
    if {[scan $token %g%c value extra] == 1 && [Finite $value]} {
        return $value
    }
    if {[string is double -strict $token]} {
        Fail $where "$what \"$token\" is not finite"
    }
    Fail $where "$what \"$token\" is not a number"
}

proc bitra::measure::Numbers {where what values {least 1}} {
    if {[catch {llength $values} count]} {
        Fail $where "$what is not a list"
    }
    if {$count < $least} {
        Fail $where "needs at least $least $what, got $count"
    }
    set checked {}
    set index 0
    foreach token $values {
        if {[scan $token %g%c value extra] != 1 || !(abs($value) < Inf)} {
            Number $where "$what at index $index" $token
        }
        lappend checked $value
        incr index
    }
    return $checked
}

proc bitra::measure::Count {where what value {least 1}} {
    if {![regexp {^[0-9]+$} $value] || [scan $value %d number] != 1 || $number < $least} {
        Fail $where "$what must be a whole number of at least $least, not \"$value\""
    }
    return $number
}

proc bitra::measure::Positive {where what value} {
    set value [Number $where $what $value]
    if {$value <= 0} {
        Fail $where "$what must be positive, not $value"
    }
    return $value
}

# Abscissae must rise. A waveform may repeat a time, because wrdata rounds to
# nine digits and the simulator can step finer than that near a breakpoint.
proc bitra::measure::Curve {where xs ys least strict} {
    set xs [Numbers $where abscissae $xs $least]
    set ys [Numbers $where values $ys $least]
    if {[llength $xs] != [llength $ys]} {
        Fail $where "[llength $xs] abscissae but [llength $ys] values"
    }
    set previous [lindex $xs 0]
    set index 0
    foreach x [lrange $xs 1 end] {
        incr index
        if {$x < $previous || ($strict && $x == $previous)} {
            Fail $where "abscissae not increasing at index $index ($previous then $x)"
        }
        set previous $x
    }
    return [list $xs $ys]
}

proc bitra::measure::Complex {where what value} {
    if {[catch {llength $value} count] || $count != 2} {
        Fail $where "$what must be a pair {re im}, not \"$value\""
    }
    lassign $value re im
    return [list [Number $where "$what real part" $re] \
        [Number $where "$what imaginary part" $im]]
}

# Tables

proc bitra::measure::read_table {path} {
    if {![file isfile $path]} {
        Fail read_table "no file $path"
    }
    if {[catch {open $path r} channel]} {
        Fail read_table "cannot open $path: $channel"
    }
    set text [read $channel]
    close $channel

    # Lines split as Tcl lists, which is quick, unless a brace, quote or
    # backslash would change what a list makes of them
    set plain [expr {![regexp {[\{\}\"\\]} $text]}]
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {$plain} {
            lappend lines $number $line
        } else {
            lappend lines $number [regexp -all -inline {\S+} $line]
        }
    }
    if {![llength $lines]} {
        Fail read_table "$path is empty"
    }

    # Header
    set header [lindex $lines 1]
    if {[string is double -strict [lindex $header 0]]} {
        Fail read_table "$path has no header line (wrdata needs wr_vecnames)"
    }
    set names {}
    set index 0
    while {$index < [llength $header]} {
        set name [lindex $header $index]
        set run 1
        while {[lindex $header [expr {$index + $run}]] eq $name} {
            incr run
        }
        switch -- $run {
            1 {lappend names $name}
            2 {lappend names $name.re $name.im}
            default {
                Fail read_table "$path names $name in $run adjacent columns"
            }
        }
        incr index $run
    }
    set seen {}
    foreach name $names {
        if {[dict exists $seen $name]} {
            Fail read_table "$path names $name twice (wrdata needs wr_singlescale)"
        }
        dict set seen $name 1
    }
    if {[llength $lines] == 2} {
        Fail read_table "$path has a header and no data"
    }

    # Rows
    set width [llength $names]
    set data [lrepeat $width {}]
    foreach {number fields} [lrange $lines 2 end] {
        if {[llength $fields] != $width} {
            Fail read_table "$path line $number has [llength $fields] fields, the header names $width"
        }
        set column 0
        foreach field $fields {
            if {[scan $field %g%c value extra] != 1 || !(abs($value) < Inf)} {
                Number read_table "$path line $number, [lindex $names $column]," $field
            }
            lset data $column end+1 $value
            incr column
        }
    }

    set columns {}
    foreach name $names values $data {
        dict set columns $name $values
    }
    return [dict create path $path names $names columns $columns]
}

proc bitra::measure::Columns {where table} {
    if {[catch {dict get $table columns} columns]} {
        Fail $where "not a table from read_table"
    }
    return $columns
}

proc bitra::measure::column {table name} {
    set columns [Columns column $table]
    if {![dict exists $columns $name]} {
        Fail column "no column $name in [dict get $table path] (has [dict keys $columns])"
    }
    return [dict get $columns $name]
}

proc bitra::measure::complex_column {table name} {
    set columns [Columns complex_column $table]
    if {[dict exists $columns $name]} {
        Fail complex_column "$name in [dict get $table path] is a real column"
    }
    if {![dict exists $columns $name.re] || ![dict exists $columns $name.im]} {
        Fail complex_column "no complex column $name in [dict get $table path] (has [dict keys $columns])"
    }
    set pairs {}
    foreach re [dict get $columns $name.re] im [dict get $columns $name.im] {
        lappend pairs [list $re $im]
    }
    return $pairs
}

# Complex arithmetic on pairs {re im}

proc bitra::measure::cabs {z} {
    bitra::network::magnitude [Complex cabs z $z]
}

proc bitra::measure::cdb {z} {
    set magnitude [cabs $z]
    if {$magnitude == 0} {
        Fail cdb "zero has no level in dB"
    }
    return [expr {20.0 * log10($magnitude)}]
}

proc bitra::measure::cmul {a b} {
    bitra::network::mul [Complex cmul a $a] [Complex cmul b $b]
}

proc bitra::measure::cdiv {a b} {
    set divisor [Complex cdiv b $b]
    if {[bitra::network::magnitude $divisor] == 0} {
        Fail cdiv "division by zero"
    }
    bitra::network::div [Complex cdiv a $a] $divisor
}

proc bitra::measure::csub {a b} {
    bitra::network::sub [Complex csub a $a] [Complex csub b $b]
}

# Curves

# Index of the last abscissa at or below x, which the caller has checked lies
# within the data
proc bitra::measure::Below {xs x} {
    set low 0
    set high [llength $xs]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc bitra::measure::Linear {xs ys x} {
    set low [Below $xs $x]
    set x0 [lindex $xs $low]
    set y0 [lindex $ys $low]
    if {$x0 == $x} {
        return $y0
    }
    set x1 [lindex $xs $low+1]
    set y1 [lindex $ys $low+1]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

proc bitra::measure::interpolate {xs ys x} {
    lassign [Curve interpolate $xs $ys 2 1] xs ys
    set x [Number interpolate abscissa $x]
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        Fail interpolate "$x lies outside [lindex $xs 0] to [lindex $xs end]"
    }
    return [Linear $xs $ys $x]
}

proc bitra::measure::peak {xs ys} {
    lassign [Curve peak $xs $ys 3 1] xs ys

    # Lowest index of the largest value
    set best 0
    set index 0
    foreach y $ys {
        if {$y > [lindex $ys $best]} {
            set best $index
        }
        incr index
    }
    if {$best == 0 || $best == [llength $ys] - 1} {
        return [dict create x [lindex $xs $best] y [lindex $ys $best] at_edge 1]
    }

    # Parabola through the maximum and its two neighbours
    lassign [lrange $xs $best-1 $best+1] x0 x1 x2
    lassign [lrange $ys $best-1 $best+1] y0 y1 y2
    set before [expr {$x1 - $x0}]
    set after [expr {$x2 - $x1}]
    set slope_before [expr {($y0 - $y1) / $before}]
    set slope_after [expr {($y2 - $y1) / $after}]
    set curvature [expr {($slope_before + $slope_after) / ($before + $after)}]
    set linear [expr {$slope_after - $curvature * $after}]
    set offset [expr {-$linear / (2.0 * $curvature)}]
    return [dict create x [expr {$x1 + $offset}] \
        y [expr {$y1 - $linear * $linear / (4.0 * $curvature)}] at_edge 0]
}

# Trim pick and confirmation

# A tie fails rather than falling to the lower code, because a pick that
# rests on the order of the sweep is no trim decision.
proc bitra::measure::pick {values} {
    set values [Numbers pick values $values 2]
    set best 0
    set index 0
    foreach value $values {
        if {$value > [lindex $values $best]} {
            set best $index
        }
        incr index
    }
    set tied [lsearch -all -exact -real $values [lindex $values $best]]
    if {[llength $tied] > 1} {
        Fail pick "codes [join $tied {, }] tie at the largest value [lindex $values $best]"
    }
    return $best
}

proc bitra::measure::neighbours {code count} {
    set count [Count neighbours "code count" $count 2]
    set code [Count neighbours code $code 0]
    if {$code >= $count} {
        Fail neighbours "code $code is outside 0 to [expr {$count - 1}]"
    }
    set result {}
    if {$code > 0} {
        lappend result [expr {$code - 1}]
    }
    if {$code < $count - 1} {
        lappend result [expr {$code + 1}]
    }
    return $result
}

# A neighbour within the tie band of the pick is a tie. A tie stands only where
# the AC search also predicts a lead within the band and the neighbour's own
# code meets every trimmed-code row, so the production tester may keep either.
# The picked reading must rise with the tone by the detector's minimum, or a
# dead detector would read three ties. Each lead must have settled, and the
# bench must resolve, to a tenth of the band. An empty resolution means the
# half-step run was left out, which -reach must then justify for every lead.
proc bitra::measure::confirm {readings picked args} {
    variable codes
    set options [dict create -count $codes]
    if {[llength $args] % 2} {
        Fail confirm "options must come in pairs, not \"$args\""
    }
    foreach {name value} $args {
        if {$name ni {-band -predicted -rows -response -minimum -drift -resolution -reach -count}} {
            Fail confirm "unknown option $name"
        }
        dict set options $name $value
    }
    foreach name {-band -predicted -rows -response -minimum -drift -resolution} {
        if {![dict exists $options $name]} {
            Fail confirm "option $name is missing"
        }
    }
    set band [Number confirm "tie band" [dict get $options -band]]
    if {$band < 0} {
        Fail confirm "tie band $band is negative"
    }
    set response [Number confirm "response to the tone" [dict get $options -response]]
    set minimum [Number confirm "minimum response" [dict get $options -minimum]]
    set predicted [CodeValues confirm "predicted lead" [dict get $options -predicted]]
    set rows [CodeValues confirm "row verdict" [dict get $options -rows]]
    set drift [CodeValues confirm "lead drift" [dict get $options -drift]]
    set resolution [dict get $options -resolution]
    if {$resolution ne ""} {
        set resolution [Number confirm resolution $resolution]
    } elseif {[dict exists $options -reach]} {
        set reach [Positive confirm reach [dict get $options -reach]]
    } else {
        Fail confirm "the resolution was not measured and no -reach says why"
    }
    set settled [expr {$band / 10.0}]
    set levels [CodeValues confirm reading $readings]

    set count [Count confirm "code count" [dict get $options -count] 2]
    set picked [Count confirm "picked code" $picked 0]
    if {$picked >= $count} {
        Fail confirm "picked code $picked is outside 0 to [expr {$count - 1}]"
    }
    if {![dict exists $levels $picked]} {
        Fail confirm "no reading at the picked code $picked"
    }
    set top [dict get $levels $picked]

    set lead {}
    set ties {}
    set misses {}
    foreach code [neighbours $picked $count] {
        foreach {table what} [list $levels reading $predicted "predicted lead" $rows "row verdict" $drift "lead drift"] {
            if {![dict exists $table $code]} {
                Fail confirm "no $what at code $code, a neighbour of $picked"
            }
        }
        set difference [expr {$top - [dict get $levels $code]}]
        dict set lead $code $difference
        if {abs([dict get $drift $code]) >= $settled} {
            lappend misses [format "the lead over code %d drifts by %.4f mV, not below %.4f mV" \
                $code [dict get $drift $code] $settled]
        }
        if {$difference > $band} {
            continue
        }
        if {$difference < -$band} {
            lappend misses [format "code %d reads %.4f mV above the pick" $code [expr {-$difference}]]
            continue
        }
        lappend ties $code
        set expected [dict get $predicted $code]
        if {abs($expected) > $band} {
            lappend misses [format "code %d ties with the pick, but AC predicts a lead of %.4f mV" $code $expected]
        }
        if {[dict get $rows $code] ni {1 1.0}} {
            lappend misses "code $code ties with the pick and misses a trimmed-code row"
        }
    }
    if {$resolution eq ""} {
        foreach code [step_decides $lead $band $reach] {
            lappend misses [format "the lead over code %d lies within %.4f mV of the tie band's edge, and the bench's resolution was not measured" \
                $code $reach]
        }
    } elseif {abs($resolution) >= $settled} {
        lappend misses [format "the bench resolves %.4f mV, not below %.4f mV" $resolution $settled]
    }
    if {$response < $minimum} {
        lappend misses [format "the picked reading rises by %.4f mV with the tone, below %.4f mV" $response $minimum]
    }
    set margin [tcl::mathfunc::min {*}[dict values $lead]]
    dict create confirmed [expr {[llength $misses] ? 0 : 1}] margin_mv $margin lead $lead ties $ties misses $misses
}

# A dict of code and number
proc bitra::measure::CodeValues {where what table} {
    if {[catch {dict size $table}]} {
        Fail $where "${what}s must be a dict of code and value, not \"$table\""
    }
    set result {}
    dict for {code value} $table {
        if {![regexp {^[0-9]+$} $code]} {
            Fail $where "\"$code\" is not a code"
        }
        scan $code %d code
        if {[dict exists $result $code]} {
            Fail $where "code $code has two ${what}s"
        }
        dict set result $code [Number $where "$what at code $code" $value]
    }
    return $result
}

proc bitra::measure::resolution {reading_step reading_half_step} {
    set full [Number resolution "reading at the full step" $reading_step]
    set half [Number resolution "reading at half the step" $reading_half_step]
    return [expr {abs($full - $half)}]
}

# How far the time step can move a lead. The trapezoidal rule's error, the
# warp of the frequency scale above all, grows as the square of the step, so
# a reach found at one step is scaled to the step the run took.
proc bitra::measure::step_reach {step reference reach} {
    set step [Positive step_reach step $step]
    set reference [Positive step_reach "reference step" $reference]
    set reach [Positive step_reach "reach at the reference step" $reach]
    expr {$reach * ($step / $reference) ** 2}
}

# Neighbours whose verdict the step could change: a lead within reach of
# either edge of the tie band could cross it at another step. Only these
# need the run at half the step.
proc bitra::measure::step_decides {leads band reach} {
    set leads [CodeValues step_decides lead $leads]
    if {![dict size $leads]} {
        Fail step_decides "no lead was given"
    }
    set band [Number step_decides "tie band" $band]
    if {$band < 0} {
        Fail step_decides "tie band $band is negative"
    }
    set reach [Positive step_decides reach $reach]
    set codes {}
    dict for {code lead} $leads {
        if {abs($lead - $band) <= $reach || abs($lead + $band) <= $reach} {
            lappend codes $code
        }
    }
    lsort -integer $codes
}

# Stability and rejection

proc bitra::measure::rollett {s11 s12 s21 s22} {
    foreach name {s11 s12 s21 s22} {
        set $name [Complex rollett $name [set $name]]
    }
    set through [cmul $s12 $s21]
    set loop [cabs $through]
    if {$loop == 0} {
        Fail rollett "S12 S21 is zero, so K is undefined"
    }
    set delta [cabs [csub [cmul $s11 $s22] $through]]
    set k [expr {(1.0 - [cabs $s11] ** 2 - [cabs $s22] ** 2 + $delta ** 2) / (2.0 * $loop)}]
    if {![Finite $k]} {
        Fail rollett "K is not finite (|S12 S21| = $loop)"
    }
    return [dict create k $k delta $delta]
}

proc bitra::measure::stability {freqs s11 s12 s21 s22} {
    set freqs [Numbers stability frequencies $freqs]
    foreach name {s11 s12 s21 s22} {
        if {[catch {llength [set $name]} count] || $count != [llength $freqs]} {
            Fail stability "$name does not hold one pair for each of [llength $freqs] frequencies"
        }
    }
    set previous ""
    foreach freq $freqs {
        if {$previous ne "" && $freq <= $previous} {
            Fail stability "frequencies not increasing ($previous then $freq)"
        }
        set previous $freq
    }

    set worst {}
    foreach freq $freqs a $s11 b $s12 c $s21 d $s22 {
        if {[catch {rollett $a $b $c $d} point]} {
            Fail stability "at $freq Hz, $point"
        }
        set k [dict get $point k]
        set delta [dict get $point delta]
        if {![dict size $worst] || $k < [dict get $worst k_min]} {
            dict set worst k_min $k
            dict set worst k_min_freq $freq
        }
        if {![dict exists $worst delta_max] || $delta > [dict get $worst delta_max]} {
            dict set worst delta_max $delta
            dict set worst delta_max_freq $freq
        }
    }
    return [dict create k_min [dict get $worst k_min] k_min_freq [dict get $worst k_min_freq] \
        delta_max [dict get $worst delta_max] delta_max_freq [dict get $worst delta_max_freq]]
}

proc bitra::measure::rejection {s21_centre_db s21_64_db} {
    set centre [Number rejection "S21 at the centre" $s21_centre_db]
    set notch [Number rejection "S21 at 64 GHz" $s21_64_db]
    return [expr {$centre - $notch}]
}

# Greatest value from low to high, both ends included to a rounding step
proc bitra::measure::band_max {xs ys low high} {
    lassign [Curve band_max $xs $ys 1 0] xs ys
    set low [Number band_max "band start" $low]
    set high [Number band_max "band end" $high]
    set slack [expr {1e-9 * max(abs($low), abs($high))}]
    set worst ""
    foreach x $xs y $ys {
        if {$x >= $low - $slack && $x <= $high + $slack && ($worst eq "" || $y > $worst)} {
            set worst $y
        }
    }
    if {$worst eq ""} {
        Fail band_max "no point between $low and $high"
    }
    return $worst
}

# Code map
# The centre falls as the code adds Cp, so each step is the centre of one
# code less that of the next. A step at or below zero is a code that does not
# move the passband the way the trim expects, and the caller judges it.
proc bitra::measure::code_map {centres} {
    set centres [Numbers code_map centres $centres 2]
    set steps {}
    foreach this [lrange $centres 0 end-1] next [lrange $centres 1 end] {
        lappend steps [expr {$this - $next}]
    }
    set smallest 0
    set largest 0
    set index 0
    foreach step $steps {
        if {$step < [lindex $steps $smallest]} {
            set smallest $index
        }
        if {$step > [lindex $steps $largest]} {
            set largest $index
        }
        incr index
    }
    dict create steps $steps min_step [lindex $steps $smallest] min_from $smallest \
        max_step [lindex $steps $largest] max_from $largest
}

# Worse of several figures: the least for a lower bound, the greatest for an upper one
proc bitra::measure::worst {kind args} {
    if {$kind ni {min max}} {
        Fail worst "kind must be min or max, not \"$kind\""
    }
    set values [Numbers worst figures $args]
    return [tcl::mathfunc::$kind {*}$values]
}

# Noise

# The source's own noise comes out at the simulation temperature and goes
# back in at 290 K, so the figure follows the IEEE definition at any corner.
proc bitra::measure::noise_figure {inoise_v2 r_source temp_c} {
    variable boltzmann
    variable reference_kelvin
    set inoise [Number noise_figure "input noise" $inoise_v2]
    set ohms [Positive noise_figure "source resistance" $r_source]
    set kelvin [expr {[Number noise_figure temperature $temp_c] + 273.15}]
    if {$kelvin <= 0} {
        Fail noise_figure "$temp_c C is below absolute zero"
    }

    set own [expr {4.0 * $boltzmann * $kelvin * $ohms}]
    set added [expr {$inoise - $own}]
    if {$added < 0} {
        Fail noise_figure "input noise $inoise V^2/Hz is below the source's own $own V^2/Hz at $temp_c C"
    }
    set factor [expr {1.0 + $added / (4.0 * $boltzmann * $reference_kelvin * $ohms)}]
    return [expr {10.0 * log10($factor)}]
}

# Waveforms

# Samples from start to stop with both ends interpolated. wrdata keeps nine
# significant digits, so a window that ends on the last sample can come out a
# rounding step past it. Such an end is allowed and moved onto the data.
proc bitra::measure::Window {where times values start stop} {
    set first [lindex $times 0]
    set last [lindex $times end]
    set slack [expr {1e-8 * max(abs($first), abs($last))}]
    if {$start < $first - $slack || $stop > $last + $slack} {
        Fail $where "window $start to $stop s leaves the data, $first to $last s"
    }
    set start [expr {max($start, $first)}]
    set stop [expr {min($stop, $last)}]

    set points [list $start [Linear $times $values $start]]
    set index [expr {[Below $times $start] + 1}]
    set count [llength $times]
    while {$index < $count && [lindex $times $index] < $stop} {
        lappend points [lindex $times $index] [lindex $values $index]
        incr index
    }
    lappend points $stop [Linear $times $values $stop]
    return $points
}

proc bitra::measure::period_mean {times values t_start period count} {
    lassign [Curve period_mean $times $values 2 0] times values
    set start [Number period_mean "window start" $t_start]
    set period [Positive period_mean period $period]
    set count [Count period_mean "period count" $count]
    set span [expr {$count * $period}]

    set integral 0.0
    set previous ""
    foreach {t v} [Window period_mean $times $values $start [expr {$start + $span}]] {
        if {$previous ne ""} {
            set integral [expr {$integral + 0.5 * ($t - $previous) * ($v + $before)}]
        }
        set previous $t
        set before $v
    }
    return [expr {$integral / $span}]
}

proc bitra::measure::tone_amplitude {times values freq t_start count} {
    lassign [Curve tone_amplitude $times $values 2 0] times values
    set freq [Positive tone_amplitude frequency $freq]
    set start [Number tone_amplitude "window start" $t_start]
    set count [Count tone_amplitude "period count" $count]
    set span [expr {$count / $freq}]
    set omega [expr {2.0 * acos(-1.0) * $freq}]

    # Phase from the window start keeps the argument small on long runs
    set in_phase 0.0
    set quadrature 0.0
    set previous ""
    foreach {t v} [Window tone_amplitude $times $values $start [expr {$start + $span}]] {
        set phase [expr {$omega * ($t - $start)}]
        set c [expr {$v * cos($phase)}]
        set s [expr {$v * sin($phase)}]
        if {$previous ne ""} {
            set width [expr {0.5 * ($t - $previous)}]
            set in_phase [expr {$in_phase + $width * ($c + $c_before)}]
            set quadrature [expr {$quadrature + $width * ($s + $s_before)}]
        }
        set previous $t
        set c_before $c
        set s_before $s
    }
    return [expr {2.0 / $span * hypot($in_phase, $quadrature)}]
}

# Mean time step from a start time to the end of a run, which tells whether a
# run at a tighter tolerance really stepped finer
proc bitra::measure::mean_step {times t_start} {
    lassign [Curve mean_step $times $times 2 0] times
    set start [Number mean_step "start time" $t_start]
    set first [Below $times $start]
    if {[lindex $times $first] < $start} {
        incr first
    }
    set count [expr {[llength $times] - $first}]
    if {$count < 2} {
        Fail mean_step "fewer than two samples from $start s on"
    }
    expr {([lindex $times end] - [lindex $times $first]) / ($count - 1)}
}

# Step response

# Overshoot in percent of the step and the settling time into a band (a
# fraction of the step) around the final level. The levels are the values at
# the start of the edge and at t_end, so t_end must lie after the node has
# settled. Settling is counted from t_edge, and its end is interpolated where
# the waveform last enters the band.
proc bitra::measure::step_response {times values t_edge t_end band} {
    lassign [Curve step_response $times $values 3 0] times values
    set edge [Number step_response "edge time" $t_edge]
    set end [Number step_response "end time" $t_end]
    set band [Positive step_response band $band]
    if {$band >= 1} {
        Fail step_response "band must be a fraction of the step below 1, not $band"
    }
    if {$end <= $edge} {
        Fail step_response "end time $end s is not after the edge at $edge s"
    }
    set points [Window step_response $times $values $edge $end]
    set initial [lindex $points 1]
    set final [lindex $points end]
    set step [expr {$final - $initial}]
    if {$step == 0} {
        Fail step_response "the waveform ends where it starts ($initial), so there is no step"
    }
    set sign [expr {$step > 0 ? 1.0 : -1.0}]
    set height [expr {abs($step)}]
    set limit [expr {$band * $height}]

    set beyond 0.0
    set settled $edge
    set outside ""
    foreach {t v} $points {
        set error [expr {$v - $final}]
        set beyond [expr {max($beyond, $sign * $error)}]
        if {abs($error) > $limit} {
            set outside [list $t $error]
        } elseif {$outside ne ""} {
            lassign $outside t0 e0
            set e0 [expr {abs($e0)}]
            set e1 [expr {abs($error)}]
            set settled [expr {$t0 + ($t - $t0) * ($e0 - $limit) / ($e0 - $e1)}]
            set outside ""
        }
    }
    dict create initial $initial final $final step $step \
        overshoot_pct [expr {100.0 * $beyond / $height}] settling_s [expr {$settled - $edge}]
}

namespace eval bitra::measure {
    namespace export step_response
}

# Code steps

# Peak change per GHz of centre step between neighbouring codes, from the
# lists of every code's centre (GHz) and peak (dB), indexed by code. The
# pairs run from first to first + 1 up to last - 1 to last. A pair whose
# centres coincide has no finite figure and fails. Returns the worst ratio,
# its pair and a row {low high df dp ratio} for each pair.
proc bitra::measure::code_steps {centres peaks {first 1} {last 14}} {
    set centres [Numbers code_steps centres $centres 2]
    set peaks [Numbers code_steps peaks $peaks 2]
    if {[llength $centres] != [llength $peaks]} {
        Fail code_steps "[llength $centres] centres but [llength $peaks] peaks"
    }
    foreach name {first last} {
        if {![string is integer -strict [set $name]]} {
            Fail code_steps "$name code \"[set $name]\" is not an integer"
        }
    }
    if {$first < 0 || $last <= $first} {
        Fail code_steps "codes $first to $last hold no pair"
    }
    if {$last >= [llength $centres]} {
        Fail code_steps "the table holds codes 0 to [expr {[llength $centres] - 1}], not up to $last"
    }

    set rows {}
    set worst ""
    for {set low $first} {$low < $last} {incr low} {
        set high [expr {$low + 1}]
        set df [expr {[lindex $centres $high] - [lindex $centres $low]}]
        set dp [expr {[lindex $peaks $high] - [lindex $peaks $low]}]
        if {$df == 0} {
            Fail code_steps "codes $low and $high share a centre at [lindex $centres $low] GHz"
        }
        set ratio [expr {abs($dp) / abs($df)}]
        lappend rows [list $low $high $df $dp $ratio]
        if {$worst eq "" || $ratio > [lindex $worst 0]} {
            set worst [list $ratio $low $high]
        }
    }
    lassign $worst ratio low high
    dict create worst $ratio pair [list $low $high] rows $rows
}

namespace eval bitra::measure {
    namespace export code_steps
}

# Upper mode

# Main peak of S21 (dB) less its highest other local maximum from low to high
# GHz. The main peak is the maximum nearest the code's centre. The band's first
# and last points are never maxima, and a run of equal points is one maximum
# only where both of its outer neighbours lie lower, so a shoulder on a flank
# counts for nothing. A record with one maximum has no upper mode: mode is 0
# and the dict holds no margin.
proc bitra::measure::upper_mode {freqs s21_db centre {low 30.0} {high 60.0}} {
    lassign [Curve upper_mode $freqs $s21_db 3 1] freqs s21_db
    set centre [Number upper_mode centre $centre]
    set low [Number upper_mode "band start" $low]
    set high [Number upper_mode "band end" $high]
    if {$high <= $low} {
        Fail upper_mode "band $low to $high GHz is empty"
    }
    set slack [expr {1e-9 * max(abs($low), abs($high))}]
    if {[lindex $freqs 0] > $low + $slack || [lindex $freqs end] < $high - $slack} {
        Fail upper_mode "the record runs from [lindex $freqs 0] to [lindex $freqs end] GHz, short of $low to $high GHz"
    }
    if {$centre < $low || $centre > $high} {
        Fail upper_mode "centre $centre GHz lies outside $low to $high GHz"
    }

    # Band
    set xs {}
    set ys {}
    foreach x $freqs y $s21_db {
        if {$x >= $low - $slack && $x <= $high + $slack} {
            lappend xs $x
            lappend ys $y
        }
    }
    if {[llength $xs] < 3} {
        Fail upper_mode "fewer than three points from $low to $high GHz"
    }

    # Local maxima, each run of equal points taken whole
    set maxima {}
    set last [expr {[llength $ys] - 1}]
    set start 1
    while {$start < $last} {
        set stop $start
        while {$stop < $last && [lindex $ys $stop+1] == [lindex $ys $start]} {
            incr stop
        }
        set level [lindex $ys $start]
        if {$stop < $last && [lindex $ys $start-1] < $level && [lindex $ys $stop+1] < $level} {
            lappend maxima [ModeTop $xs $ys $start $stop]
        }
        set start [expr {$stop + 1}]
    }
    if {![llength $maxima]} {
        Fail upper_mode "S21 has no local maximum from $low to $high GHz"
    }

    # Main peak nearest the centre, then the highest of the rest
    set nearest 0
    set index 0
    foreach top $maxima {
        if {abs([lindex $top 0] - $centre) < abs([lindex $maxima $nearest 0] - $centre)} {
            set nearest $index
        }
        incr index
    }
    set main [lindex $maxima $nearest]
    set result [dict create main_ghz [lindex $main 0] main_db [lindex $main 1] mode 0]
    set upper ""
    foreach top [lreplace $maxima $nearest $nearest] {
        if {$upper eq "" || [lindex $top 1] > [lindex $upper 1]} {
            set upper $top
        }
    }
    if {$upper ne ""} {
        dict set result mode 1
        dict set result mode_ghz [lindex $upper 0]
        dict set result mode_db [lindex $upper 1]
        dict set result margin_db [expr {[lindex $main 1] - [lindex $upper 1]}]
    }
    return $result
}

# Place and level of one maximum: a parabola through a lone point and its
# neighbours, or the middle of a flat run
proc bitra::measure::ModeTop {xs ys start stop} {
    if {$start != $stop} {
        return [list [expr {([lindex $xs $start] + [lindex $xs $stop]) / 2.0}] [lindex $ys $start]]
    }
    lassign [lrange $xs $start-1 $start+1] x0 x1 x2
    lassign [lrange $ys $start-1 $start+1] y0 y1 y2
    set before [expr {$x1 - $x0}]
    set after [expr {$x2 - $x1}]
    set curvature [expr {(($y0 - $y1) / $before + ($y2 - $y1) / $after) / ($before + $after)}]
    set linear [expr {($y2 - $y1) / $after - $curvature * $after}]
    list [expr {$x1 - $linear / (2.0 * $curvature)}] [expr {$y1 - $linear * $linear / (4.0 * $curvature)}]
}

# The same from a data file of the sparam bench: frequency in Hz and S21 as a
# complex column
proc bitra::measure::upper_mode_file {path centre {low 30.0} {high 60.0}} {
    set table [read_table $path]
    set freqs {}
    foreach hertz [column $table frequency] {
        lappend freqs [expr {$hertz / 1e9}]
    }
    set s21_db {}
    foreach value [complex_column $table s_2_1] {
        lappend s21_db [cdb $value]
    }
    upper_mode $freqs $s21_db $centre $low $high
}

namespace eval bitra::measure {
    namespace export upper_mode upper_mode_file
}
