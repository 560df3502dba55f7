# BITRA model bench: element values from block runs, then the model against the transistors

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require bitra::bench 1.0
package require bitra::model 1.0

set folder [bitra::bench::env SIGNOFF_DIR]
set temp [bitra::bench::env SIGNOFF_TEMP]
set vdig [bitra::bench::env SIGNOFF_VDIG]
set root [bitra::bench::root]
set osdi [file join $root build model bitra.osdi]
if {![file exists $osdi]} {
    error "$osdi is missing: run 'make model' first"
}

proc deck {name lines} {
    global folder
    bitra::bench::Write [file join $folder $name.sp] [join $lines \n]
    file join $folder $name.sp
}

proc log_of {deck} {
    return [file rootname $deck].log
}

proc table {name} {
    global folder
    bitra::measure::read_table [file join $folder $name.data]
}

proc value {table name} {
    lindex [bitra::measure::column $table $name] 0
}

proc complex {table name} {
    lindex [bitra::measure::complex_column $table $name] 0
}

# Trim pick
# The tester's rule on the transistors: the largest S21 at 40 GHz with the
# detector on. Every code is also run at 40 and 64 GHz with it off for the log.
set ports [list "vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50" "vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50"]
set lines [bitra::bench::deck_head "BITRA model bench, trim pick"]
lappend lines ".param code=8" {*}[bitra::bench::fixture] {*}[bitra::bench::code_sources] {*}$ports \
    ".control" "set wr_singlescale" "set wr_vecnames"
foreach det {1 0} points {{1 40e9 40e9} {25 40e9 64e9}} {
    lappend lines "alterparam det = $det"
    for {set code 0} {$code < 16} {incr code} {
        lappend lines "alterparam code = $code" "reset" "sp lin $points" "let s21db = db(s_2_1)" \
            "wrdata pick_${det}_$code.data s21db" "destroy all"
    }
}
lappend lines ".endc" ".end"
set pick_deck [deck pick $lines]
bitra::bench::run $pick_deck [log_of $pick_deck]

set at40 {}
for {set code 0} {$code < 16} {incr code} {
    lappend at40 [value [table pick_1_$code] s21db]
    set run [table pick_0_$code]
    set ghz {}
    foreach hertz [bitra::measure::column $run frequency] {
        lappend ghz [expr {$hertz / 1e9}]
    }
    set s21 [bitra::measure::column $run s21db]
    dict set transistor $code at40 [bitra::measure::interpolate $ghz $s21 40.0]
    dict set transistor $code at64 [bitra::measure::interpolate $ghz $s21 64.0]
}
set code [bitra::measure::pick $at40]

# Centre of the picked code, detector off, and its noise figure
set lines [bitra::bench::deck_head "BITRA model bench, centre of code $code"]
lappend lines ".param code=$code" {*}[bitra::bench::fixture] {*}[bitra::bench::code_sources] {*}$ports \
    ".control" "set wr_singlescale" "set wr_vecnames" \
    "sp lin 201 30e9 50e9" "let s21db = db(s_2_1)" "let s11db = db(s_1_1)" "wrdata centre.data s21db s11db" \
    ".endc" ".end"
set centre_deck [deck centre $lines]
set centre_job [bitra::bench::start $centre_deck [log_of $centre_deck]]
set transistor_nf [bitra::bench::noise_figure $folder $code $temp]
bitra::bench::finish $centre_job

set sweep [table centre]
set freqs {}
foreach hertz [bitra::measure::column $sweep frequency] {
    lappend freqs [expr {$hertz / 1e9}]
}
set peak [bitra::measure::peak $freqs [bitra::measure::column $sweep s21db]]
if {[dict get $peak at_edge]} {
    error "the peak of S21 at code $code lies at the edge of the 30 to 50 GHz sweep"
}
set centre_ghz [dict get $peak x]
set transistor_s21 [dict get $peak y]
set fc [expr {$centre_ghz * 1e9}]

# Block runs
# bitra_core is split at its pins: p1, m1, p2 and m2 are held by sources in
# place of L1 and L2, c2 and c4 are shorted to their tank supply nodes through
# 1 F beside their tanks, and rf_in and rf_out are driven directly. Exciting
# one port at a time at the centre gives the admittance matrix of the two
# halves; the external inductors and the probed node b give the elements
# between. The first bank is also read at every code.
set excitations {in c2 p1 m1 p2 m2 c4 out}
set sources {vin vc2 vp1 vm1 vp2 vm2 vc4 vout}
set lines [bitra::bench::deck_head "BITRA model bench, block runs at [format %.3f $centre_ghz] GHz"]
lappend lines ".param code=$code det=0" \
    ".param a_in=0 a_c2=0 a_p1=0 a_m1=0 a_p2=0 a_m2=0 a_c4=0 a_out=0" \
    {*}[bitra::bench::supply] "vdigital vdig 0 {vdig}" \
    "xbias iref vb1_bias vb2_bias vcas vdet vdd 0 bitra_bias" "vshift1 vb1_bias vb1 0" "vsense2 vb2_bias vb2 0" \
    "xcore rf_in in_m b1 e1 e1_dc c2 vtank1 p1 p2 m1 m2 c4 vtank2 rf_out det_p det_n t0 t1 t2 t3 det_en vb1 vb2 vcas vdet vdd 0 bitra_core" \
    "xinput in_m b1 e1 e1_dc c2 vb1 vtank1 0 bitra_stage1_inductors" \
    "xoutput c4 vtank2 0 bitra_stage2_inductors" \
    "xdrivers trim_d3 trim_d2 trim_d1 trim_d0 det_en_d t3 t2 t1 t0 det_en vdig 0 bitra_ctrl_io" \
    "vtrim0 trim_d0 0 {vdig*(code-2*floor(code/2))}" \
    "vtrim1 trim_d1 0 {vdig*(floor(code/2)-2*floor(code/4))}" \
    "vtrim2 trim_d2 0 {vdig*(floor(code/4)-2*floor(code/8))}" \
    "vtrim3 trim_d3 0 {vdig*floor(code/8)}" \
    "vdeten det_en_d 0 {vdig*det}" \
    "vin rf_in 0 dc 0 ac {a_in}" \
    "vc2 c2 c2_short dc 0 ac {a_c2}" "cc2 c2_short vtank1 1" \
    "vp1 p1 0 dc 0 ac {a_p1}" "vm1 m1 0 dc 0 ac {a_m1}" \
    "vp2 p2 0 dc 0 ac {a_p2}" "vm2 m2 0 dc 0 ac {a_m2}" \
    "vc4 c4 c4_short dc 0 ac {a_c4}" "cc4 c4_short vtank2 1" \
    "vout rf_out 0 dc 0 ac {a_out}" \
    "xresonator r_p1 0 r_m1 0 0 bitra_resonator_inductors" \
    "vr1 r_p1 0 dc 0 ac 1" "vr2 r_m1 0 dc 0 ac 1"
set circuit $lines
lappend lines ".control" "set wr_singlescale" "set wr_vecnames"

# Operating point: collector currents from the tanks, base currents from the feeds
lappend lines "op" \
    "let ic1 = -l.xinput.xld1.lind#branch" "let ib1 = -l.xinput.xlsh.lind#branch" \
    "let ic2 = -l.xoutput.xld2.lind#branch" "let ib2 = vsense2#branch" \
    "wrdata bias.data ic1 ib1 ic2 ib2" "destroy all"

set vectors {}
foreach port $excitations source $sources {
    lappend vectors "let i_$port = -$source#branch"
}
lappend vectors "let v_in_m = v(in_m)" "let v_b1 = v(b1)" "let v_e1 = v(e1)" "let v_e1_dc = v(e1_dc)" \
    "let v_vb1 = v(vb1)" "let v_b = v(xcore.b)" \
    "let i_lb = l.xinput.xlb.lind#branch" "let i_lsh = l.xinput.xlsh.lind#branch" \
    "let i_le = l.xinput.xle.lind#branch" "let i_ld1 = l.xinput.xld1.lind#branch" \
    "let i_ld2 = l.xoutput.xld2.lind#branch" \
    "let i_l1 = l.xresonator.xl1.lind#branch" "let i_l2 = l.xresonator.xl2.lind#branch"
set names {}
foreach line $vectors {
    lappend names [lindex $line 1]
}

lappend lines "alterparam a_c2 = 1"
for {set each 0} {$each < 16} {incr each} {
    lappend lines "alterparam code = $each" "reset" "ac lin 1 $fc $fc" "let i_p1 = -vp1#branch" \
        "wrdata bank_$each.data i_p1" "destroy all"
}
lappend lines "alterparam a_c2 = 0" "alterparam code = $code"
foreach port $excitations {
    lappend lines "alterparam a_$port = 1" "reset" "ac lin 1 $fc $fc" {*}$vectors \
        "wrdata block_$port.data [join $names]" "destroy all" "alterparam a_$port = 0"
}
lappend lines ".endc" ".end"
# Compression: each stage's collector current against its base-emitter
# voltage, from DC sweeps of the base feed about the operating point. The
# third derivative needs the tight tolerance.
set transfer [lreplace $circuit 0 0 "* BITRA model bench, DC transfer of both stages"]
lappend transfer ".options reltol=1e-6 abstol=1e-14 vntol=1e-9" \
    ".control" "set wr_singlescale" "set wr_vecnames" \
    "dc vshift1 -0.04 0.04 0.002" "let vbe = v(b1) - v(e1)" "let ic = -l.xinput.xld1.lind#branch" \
    "wrdata transfer1.data vbe ic" "destroy all" \
    "dc vsense2 -0.04 0.04 0.002" "let vbe = v(xcore.b) - v(xcore.xstage2_e3)" \
    "let ic = -l.xoutput.xld2.lind#branch" "wrdata transfer2.data vbe ic" "destroy all" ".endc" ".end"
set transfer_deck [deck transfer $transfer]
set transfer_job [bitra::bench::start $transfer_deck [log_of $transfer_deck]]

set block_deck [deck blocks $lines]
bitra::bench::run $block_deck [log_of $block_deck]
bitra::bench::finish $transfer_job
foreach stage {1 2} {
    set run [table transfer$stage]
    set vbe [bitra::measure::column $run vbe]
    set ic [bitra::measure::column $run ic]
    # The sweep runs the base feed down as the source rises, so it is read backwards.
    if {[lindex $vbe 0] > [lindex $vbe end]} {
        set vbe [lreverse $vbe]
        set ic [lreverse $ic]
    }
    set bias_vbe [lindex $vbe [expr {[llength $vbe] / 2}]]
    set compression($stage) [bitra::model::compression $vbe $ic $bias_vbe]
}

# Admittance matrix: y(row,column) is the current into port row with column at 1 V
foreach column $excitations {
    set run [table block_$column]
    foreach row $excitations {
        set y($row,$column) [complex $run i_$row]
    }
    set block($column) $run
}
namespace import bitra::network::add bitra::network::sub bitra::network::mul bitra::network::div \
    bitra::network::scale bitra::network::magnitude
set one {1.0 0.0}

# Every port's own current and its couplings, less what a modelled element carries
proc row_sum {row columns} {
    global y
    set total {0.0 0.0}
    foreach column $columns {
        set total [add $total $y($row,$column)]
    }
    return $total
}

# Input match and stage 1
set run $block(in)
foreach name {v_in_m v_b1 v_e1 v_e1_dc v_vb1 i_lb i_lsh i_le} {
    set $name [complex $run $name]
}
set elements [dict create]
dict set elements cin [bitra::model::shunt [div [add $i_lb $i_lsh] [sub $one $v_in_m]] $fc "DC block"]
dict set elements lb [bitra::model::inductor [div [sub $v_in_m $v_b1] $i_lb] $fc Lb]
dict set elements lsh [bitra::model::inductor [div [sub $v_in_m $v_vb1] $i_lsh] $fc Lsh]
dict set elements le [bitra::model::inductor [div [sub $v_e1 $v_e1_dc] $i_le] $fc Le]
dict set elements vb1 [bitra::model::shunt [div $i_lsh $v_vb1] $fc "mirror node vb1"]
dict set elements e1 [bitra::model::shunt [div $i_le $v_e1_dc] $fc "emitter node e1_dc"]
set v_be [sub $v_b1 $v_e1]
dict set elements pi1 [bitra::model::shunt [div $i_lb $v_be] $fc "stage 1 base"]
dict set elements gm1 [bitra::model::transconductance [div $y(c2,in) $v_be] $fc "stage 1 transconductance"]
set i_b $i_lb
dict set elements cas1 [bitra::model::transadmittance \
    [div [sub [sub $i_le $i_b] $y(c2,in)] $v_be] $fc "stage 1 cascode base"]

# Stage 1 tank and the first bank
set run $block(c2)
set y_ld1 [complex $run i_ld1]
dict set elements ld1 [bitra::model::inductor [div $one $y_ld1] $fc Ld1]
for {set each 0} {$each < 16} {incr each} {
    set bank($each) [scale [complex [table bank_$each] i_p1] -1.0]
}
dict set elements c2 [bitra::model::shunt \
    [sub [row_sum c2 {c2 p1 m1 p2 m2 c4 out}] $y_ld1] $fc "stage 1 collector node"]

# Bank: the picked code exactly, each bit as its own step from code 0
set fixed $bank($code)
for {set bit 0} {$bit < 4} {incr bit} {
    set step [sub $bank([expr {1 << $bit}]) $bank(0)]
    dict set elements bit$bit [bitra::model::shunt $step $fc "bank bit $bit"]
    set steps($bit) $step
    if {$code & (1 << $bit)} {
        set fixed [sub $fixed $step]
    }
}
dict set elements bank [bitra::model::shunt $fixed $fc "bank fixed part"]

# Resonator
set run $block(in)
dict set elements l1 [bitra::model::inductor [div $one [complex $run i_l1]] $fc L1]
dict set elements l2 [bitra::model::inductor [div $one [complex $run i_l2]] $fc L2]
dict set elements p1 [bitra::model::shunt [row_sum p1 {c2 p1 m1 p2 m2 c4 out}] $fc "node p1"]
dict set elements m1 [bitra::model::shunt [row_sum m1 {c2 p1 m1 p2 m2 c4 out}] $fc "node m1"]
dict set elements c2a [bitra::model::shunt [scale [add $y(p1,m1) $y(m1,p1)] -0.5] $fc "first C2"]
dict set elements c2b [bitra::model::shunt [scale [add $y(p2,m2) $y(m2,p2)] -0.5] $fc "second C2"]
dict set elements m2 [bitra::model::shunt [row_sum m2 {c2 p1 m1 p2 m2 c4 out}] $fc "node m2"]

# Stage 2 behind the second bank
# Node b is probed, not driven. The second bank is drawn as the first, so its
# admittance is the first's; with the probed divider that fixes the stage 2
# input, and the model then gives exactly the measured current into p2 and
# the measured divider.
set divider [complex $block(p2) v_b]
set through [mul $bank($code) [sub $one $divider]]
dict set elements in2 [bitra::model::shunt [div $through $divider] $fc "stage 2 input"]
dict set elements p2 [bitra::model::shunt \
    [sub [row_sum p2 {c2 p1 m1 p2 m2}] $through] $fc "node p2"]
dict set elements gm2 [bitra::model::transconductance [div $y(c4,p2) $divider] $fc "stage 2 transconductance"]

# Stage 2 tank and output
set y_ld2 [complex $block(c4) i_ld2]
dict set elements ld2 [bitra::model::inductor [div $one $y_ld2] $fc Ld2]
dict set elements c4 [bitra::model::shunt \
    [sub [row_sum c4 {c2 p1 m1 m2 c4 out}] $y_ld2] $fc "stage 2 collector node"]
dict set elements cout [bitra::model::shunt [scale [add $y(c4,out) $y(out,c4)] -0.5] $fc "output DC block"]
dict set elements out [bitra::model::shunt [row_sum out {c2 p1 m1 m2 c4 out}] $fc "output node"]

# Bias
set bias [table bias]
foreach name {ic1 ib1 ic2 ib2} {
    set $name [value $bias $name]
    if {!([set $name] > 0)} {
        error "stage current $name = [set $name] A is not positive"
    }
}

# Model card
proc card {name elements} {
    global ic1 ib1 ic2 ib2 vdig
    set values [dict create]
    dict for {element kind} {
        cin shunt vb1 shunt e1 shunt pi1 shunt c2 shunt p1 shunt m1 shunt c2a shunt c2b shunt
        p2 shunt m2 shunt in2 shunt c4 shunt cout shunt out shunt
        lb inductor lsh inductor le inductor ld1 inductor ld2 inductor l1 inductor l2 inductor
        cas1 shunt bank shunt bit0 shunt bit1 shunt bit2 shunt bit3 shunt gm1 gm gm2 gm
    } {
        if {![dict exists $elements $element]} {
            continue
        }
        set parts [dict get $elements $element]
        switch -- $kind {
            shunt {
                dict set values g_$element [dict get $parts g]
                dict set values c_$element [dict get $parts c]
            }
            inductor {
                dict set values l_$element [dict get $parts l]
                dict set values r_$element [dict get $parts r]
            }
            gm {
                set stage [string index $element end]
                dict set values $element [dict get $parts gm]
                dict set values tau$stage [dict get $parts tau]
            }
        }
    }
    global compression
    dict set values imax1 [dict get $compression(1) imax]
    dict set values imax2 [dict get $compression(2) imax]
    dict set values ic1 $ic1
    dict set values ib1 $ib1
    dict set values ic2 $ic2
    dict set values ib2 $ib2
    dict set values v_logic [expr {$vdig / 2.0}]
    set text ".model $name bitra"
    dict for {key number} $values {
        append text [format " %s=%.6e" $key $number]
    }
    return $text
}
set model_card [card bitra_model $elements]

# Model runs
# The model deck holds the OSDI device alone, at the corner's temperature,
# with the code on t3..t0 as the drivers give it.
proc model_head {title} {
    global model_card temp vdig
    list "* $title" $model_card ".temp $temp" ".param code=0 vdig=$vdig" \
        "vt0 t0 0 {vdig*(code-2*floor(code/2))}" "vt1 t1 0 {vdig*(floor(code/2)-2*floor(code/4))}" \
        "vt2 t2 0 {vdig*(floor(code/4)-2*floor(code/8))}" "vt3 t3 0 {vdig*floor(code/8)}" \
        "nmodel rf_in rf_out t3 t2 t1 t0 bitra_model"
}

proc model_deck {name title body} {
    global osdi
    set lines [model_head $title]
    lappend lines {*}$body
    set lines [linsert $lines 1 ".control" "pre_osdi $osdi" ".endc"]
    deck $name $lines
}

# Code sweep and the centre
set body [list {*}$ports ".control" "set wr_singlescale" "set wr_vecnames"]
for {set each 0} {$each < 16} {incr each} {
    lappend body "alterparam code = $each" "reset" "sp lin 1091 1e9 110e9" "let s21db = db(s_2_1)" \
        "wrdata model_sweep_$each.data s21db" "destroy all"
}
lappend body "alterparam code = $code" "reset" "sp lin 1 $fc $fc" "let s21db = db(s_2_1)" \
    "wrdata model_centre.data s21db" "destroy all" \
    "sp lin 21 39e9 41e9" "let s11db = db(s_1_1)" "wrdata model_match.data s11db" ".endc" ".end"
set sweep_deck [model_deck model_sweep "BITRA model, code sweep" $body]
set sweep_job [bitra::bench::start $sweep_deck [log_of $sweep_deck]]

# Noise at 40 GHz, from the same 50 ohm source as the transistors
set body [list "vsource source 0 dc 0 ac 1" "rsource source rf_in 50" "rload rf_out 0 50" \
    ".control" "set sqrnoise" "set wr_singlescale" "set wr_vecnames" \
    "alterparam code = $code" "reset" \
    "noise v(rf_out) vsource lin 3 39.9e9 40.1e9" "setplot previous" \
    "wrdata model_noise.data inoise_spectrum" ".endc" ".end"]
set noise_deck [model_deck model_noise "BITRA model, noise" $body]
set noise_job [bitra::bench::start $noise_deck [log_of $noise_deck]]

# Two tones at the centre
set plan [bitra::model::tone_plan $fc]
set settle [dict get $plan settle]
set tone_levels {-40 -30}
set tone_jobs {}
foreach level $tone_levels {
    set emf [bitra::model::tone_emf $level 50.0]
    set body [list \
        "vsource source 0 dc 0 sin(0 $emf [dict get $plan low] 0 0 0)" "vsource2 source2 source dc 0 sin(0 $emf [dict get $plan high] 0 0 0)" \
        "rsource source2 rf_in 50" "rload rf_out 0 50" ".options reltol=1e-6 abstol=1e-15" \
        ".control" "set wr_singlescale" "set wr_vecnames" "alterparam code = $code" "reset" \
        "tran 0.5p [expr {$settle + [dict get $plan span]}] [expr {$settle - 5e-12}] 0.5p" "wrdata model_tones_$level.data v(rf_out)" ".endc" ".end"]
    set tone_deck [model_deck model_tones_$level "BITRA model, two tones at $level dBm" $body]
    dict set tone_jobs $level [bitra::bench::start $tone_deck [log_of $tone_deck]]
}

bitra::bench::finish $sweep_job
bitra::bench::finish $noise_job
dict for {level job} $tone_jobs {
    bitra::bench::finish $job
}

set model_s21 [value [table model_centre] s21db]
set error_db [expr {abs($model_s21 - $transistor_s21)}]

# Input match from 39 to 41 GHz, the model's own and the transistors'
set match [table model_match]
set match_freqs {}
foreach hertz [bitra::measure::column $match frequency] {
    lappend match_freqs [expr {$hertz / 1e9}]
}
set model_s11 [bitra::measure::band_max $match_freqs [bitra::measure::column $match s11db] 39.0 41.0]
set transistor_s11 [bitra::measure::band_max $freqs [bitra::measure::column $sweep s11db] 39.0 41.0]

set noise [table model_noise]
set nfreqs {}
foreach hertz [bitra::measure::column $noise frequency] {
    lappend nfreqs [expr {$hertz / 1e9}]
}
set model_nf [bitra::measure::noise_figure \
    [bitra::measure::interpolate $nfreqs [bitra::measure::column $noise inoise_spectrum] 40.0] 50.0 $temp]

foreach level $tone_levels {
    set tones [table model_tones_$level]
    set times [bitra::measure::column $tones time]
    set out [bitra::measure::column $tones v(rf_out)]
    set products [bitra::model::tone_products $times $out $plan $settle]
    set fundamental [dict get $products tone_low]
    set intermod_low [dict get $products im3_low]
    set intermod_high [dict get $products im3_high]
    dict set iip3 $level [bitra::model::iip3_dbm $level $fundamental $intermod_low $intermod_high]
    dict set tone_log $level [list $fundamental $intermod_low $intermod_high]
}
set iip3_dbm [dict get $iip3 [lindex $tone_levels 0]]

puts [format "s21_error_db = %.4f" $error_db]
puts [format "iip3_dbm = %.3f" $iip3_dbm]
puts [format "s11_max_db = %.4f" $model_s11]

# Log
puts [format "# picked code %d, centre %.3f GHz: S21 transistors %.3f dB, model %.3f dB" \
    $code $centre_ghz $transistor_s21 $model_s21]
puts [format "# NF at 40 GHz: transistors %.3f dB, model %.3f dB" $transistor_nf $model_nf]
puts [format "# worst S11 from 39 to 41 GHz at code %d: transistors %.3f dB, model %.3f dB" \
    $code $transistor_s11 $model_s11]
dict for {level amplitudes} $tone_log {
    lassign $amplitudes fundamental low high
    puts [format "# two tones at %d dBm each: output tone %.4e V, products %.4e V and %.4e V, IIP3 %.2f dBm" \
        $level $fundamental $low $high [dict get $iip3 $level]]
}
puts [format "# stage currents: stage 1 %.3f mA (base %.2f uA), stage 2 %.3f mA (base %.2f uA)" \
    [expr {$ic1 * 1e3}] [expr {$ib1 * 1e6}] [expr {$ic2 * 1e3}] [expr {$ib2 * 1e6}]]
foreach stage {1 2} {
    dict with compression($stage) {
        puts [format "# stage %d DC transfer: %.3f mA, a1 %.4f S, a3 %.4g A/V^3, tanh limit %.3f mA" \
            $stage [expr {$current * 1e3}] $a1 $a3 [expr {$imax * 1e3}]]
    }
}
dict for {element parts} $elements {
    set text "# element $element:"
    dict for {key number} $parts {
        append text [format " %s %.4e" $key $number]
    }
    puts $text
}
set worst_additive 0.0
for {set each 0} {$each < 16} {incr each} {
    set sum $bank(0)
    for {set bit 0} {$bit < 4} {incr bit} {
        if {$each & (1 << $bit)} {
            set sum [add $sum $steps($bit)]
        }
    }
    set worst_additive [expr {max($worst_additive, [magnitude [sub $sum $bank($each)]] / [magnitude $bank($each)])}]
}
puts [format "# bank read as code 0 plus its bits: worst error %.2f %% of the admittance" [expr {100 * $worst_additive}]]
puts "# code  model: centre GHz  S21 at centre dB  S21 at 40 GHz  rejection dB  transistors: S21 at 40 GHz  at 64 GHz"
for {set each 0} {$each < 16} {incr each} {
    set run [table model_sweep_$each]
    set hertz [bitra::measure::column $run frequency]
    set s21 [bitra::measure::column $run s21db]
    set band_f {}
    set band_s {}
    foreach f $hertz s $s21 {
        if {$f >= 30e9 - 1 && $f <= 50e9 + 1} {
            lappend band_f [expr {$f / 1e9}]
            lappend band_s $s
        }
    }
    set model_peak [bitra::measure::peak $band_f $band_s]
    set ghz {}
    foreach f $hertz {
        lappend ghz [expr {$f / 1e9}]
    }
    set at64 [bitra::measure::interpolate $ghz $s21 64.0]
    puts [format "# %2d  %.3f  %.3f  %.3f  %.2f  %.3f  %.3f" $each [dict get $model_peak x] [dict get $model_peak y] \
        [bitra::measure::interpolate $ghz $s21 40.0] [expr {[dict get $model_peak y] - $at64}] \
        [dict get $transistor $each at40] [dict get $transistor $each at64]]
}
