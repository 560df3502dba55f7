BITRA detector testbench: enable step, 40 GHz reading and transfer curve
* kit models at typical, for a run by hand with make detector
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include ../circuits/detector.spice

.param vdd=1.8 vdig=1.2 vdet_bias=0.99
.temp 27
.csparam vdig_level={vdig}

* supply
vdd vdd 0 {vdd}

* RF port
* The 50 ohm source and 50 ohm load put 25 ohm on rf_out, so the source amplitude is twice the wanted peak.
vrf source 0 dc 0 ac 1 sin(0 0 40g 0.2n)
rsource source rf_out 50
rload rf_out 0 50
vtap rf_out tap dc 0

* enable, an 80 ps buffer edge through 250 ohm
ven enable 0 dc {vdig} pwl(0 0 1n 0 1.08n {vdig})
renable enable det_en 250

* mirror stand-in
* This source takes the place of the master base and its 130 ohm feed. It is 0.99 V at typical,
* and a run at another corner must set vdet_bias to that corner's master base voltage
* (bias.spice gives 1.075 V at slow_cold, 0.959 V at slow_hot and 1.026 V at fast_cold).
vdetsource vdet_source 0 {vdet_bias}
rdet vdet_source vdet 130

xdut tap det_en vdet det_p det_n vdd 0 bitra_detector

* reltol 1e-5 at 0.5 ps (50 points a period) reads within about 1 uV of a run at half the step.
* Looser tolerances drift by tens of uV as the step shrinks, and the default is off by millivolts.
* interp puts the output on the step grid, so a mean over whole periods is a plain index range.
.options method=gear reltol=1e-5 interp
.save v(det_p) v(det_n) v(rf_out) i(vdd) i(vtap)
+ @q.xdut.xqd1.qnpn13g2[ic] @q.xdut.xqr1.qnpn13g2[ic] @q.xdut.xqsd1.qnpn13g2[ic] @q.xdut.xqsr1.qnpn13g2[ic]

.control
set num_threads=1
let tolerance = 0.1m
let window = 250p
let enable_time = 1n

* tap load at 40 GHz, detector on
ac lin 1 40g 40g
let admittance = i(vtap) / v(rf_out)
let tap_c_ff = imag(admittance) / (2 * pi * 40g) * 1e15
let tap_r_kohm = 1 / real(admittance) / 1k
echo "tap_c_ff = $&tap_c_ff"
echo "tap_r_kohm = $&tap_r_kohm"

* enable step without RF
tran 5p 12n 0 5p
if time[length(time) - 1] < 11.99n
  echo "error: the enable transient stopped early"
  quit 1
end
let off_start = 0.2n / 5p
let off_end = 0.9n / 5p
let on_start = 11n / 5p
let on_end = length(time) - 1
let supply = -i(vdd)
let off_current_ua = mean(supply[off_start, off_end]) * 1e6
let on_current_ua = mean(supply[on_start, on_end]) * 1e6
let hbt_off = vector(4)
let hbt_off[0] = @q.xdut.xqd1.qnpn13g2[ic][off_end]
let hbt_off[1] = @q.xdut.xqr1.qnpn13g2[ic][off_end]
let hbt_off[2] = @q.xdut.xqsd1.qnpn13g2[ic][off_end]
let hbt_off[3] = @q.xdut.xqsr1.qnpn13g2[ic][off_end]
let hbt_off_min_na = minimum(hbt_off) * 1e9
let difference = v(det_p) - v(det_n)
let offset_mv = mean(difference[on_start, on_end]) * 1e3
echo "on_current_ua = $&on_current_ua"
echo "off_current_ua = $&off_current_ua"
echo "hbt_off_min_na = $&hbt_off_min_na"
echo "offset_mv = $&offset_mv"
set offset = "$&offset_mv"

* enable step with 100 mV peak at rf_out
* The tone starts before det_en. The run goes on for 30 ns after det_en because the
* self-heating tail (about 0.1 mV, tens of ns) must be mostly over before the final reading.
alter @vrf[sin] = [ 0 0.2 40g 0.2n ]
tran 0.5p 31n 0 0.5p
if time[length(time) - 1] < 30.99n
  echo "error: the RF transient stopped early"
  quit 1
end
let final_start = 29n / 0.5p
let final_end = final_start + 80 * 50 - 1
let difference = v(det_p) - v(det_n)
let final = mean(difference[final_start, final_end])

* settling, in windows of ten periods from det_en on
let window_points = window / 0.5p
let settled = 0
let first = enable_time / 0.5p
while first + window_points - 1 < final_start
  let average = mean(difference[first, first + window_points - 1])
  if abs(average - final) > tolerance
    let settled = (first + window_points) * 0.5p - enable_time
  end
  let first = first + window_points
end
let tone = v(rf_out)[final_start, final_end]
let rf_peak_mv = (maximum(tone) - minimum(tone)) / 2 * 1e3
let det_mv = final * 1e3
let settle_ns = settled * 1e9
echo "det_mv = $&det_mv"
echo "rf_peak_mv = $&rf_peak_mv"
echo "settle_ns = $&settle_ns"

* transfer curve
* det_en is high from the start and each reading is the mean of 40 periods, 2.9 ns after the tone starts.
* The 100 mV point is run again at half the step, and the difference is the resolution.
alter @ven[pwl] = [ 0 $&vdig_level 1n $&vdig_level ]
foreach millivolts 25 50 100 200 100
  let amplitude = 2 * $millivolts * 1m
  alter @vrf[sin] = [ 0 $&amplitude 40g 0.1n ]
  if $?resolution
    set step = 0.25p
  else
    set step = 0.5p
  end
  tran $step 4n 0 $step
  if time[length(time) - 1] < 3.99n
    echo "error: the sweep transient stopped early"
    quit 1
  end
  let points = 25p / $step
  let final_start = 3n / $step
  let final_end = final_start + 40 * points - 1
  let difference = v(det_p) - v(det_n)
  let reading = mean(difference[final_start, final_end]) * 1e3
  let tone = v(rf_out)[final_start, final_end]
  let peak = (maximum(tone) - minimum(tone)) / 2 * 1e3
  if $?resolution
    let resolution_mv = abs(reading - $reading_100)
    echo "resolution_mv = $&resolution_mv"
  else
    echo "det_{$millivolts}_mv = $&reading"
    set reading_$millivolts = "$&reading"
    set peak_$millivolts = "$&peak"
  end
  if $millivolts = 200
    set resolution
  end
end

* square law
* k comes from V = k A^2 + c A^4 through the 25 and 50 mV points, with A the measured peak at rf_out.
let y1 = ($reading_25 - $offset) / ($peak_25 * $peak_25)
let y2 = ($reading_50 - $offset) / ($peak_50 * $peak_50)
let x1 = $peak_25 * $peak_25
let x2 = $peak_50 * $peak_50
let k_per_v = (y1 * x2 - y2 * x1) / (x2 - x1) * 1e3
echo "k_per_v = $&k_per_v"
quit 0
.endc
.end
