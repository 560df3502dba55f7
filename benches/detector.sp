BITRA detector testbench: enable step, 40 GHz response and transfer curve
* Kit models for a run by hand. signoff replaces these lines with its own corner.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include ../circuits/detector.spice

.param vsupply=1.8 vdig=1.2 vdet_bias=0.99
.temp 27
.csparam vdig_level={vdig}

* supply
vdd vdd 0 {vsupply}

* RF port: 50 ohm source and 50 ohm load, so rf_out sees 25 ohm
* The source amplitude is twice the peak wanted at rf_out.
vrf source 0 dc 0 sin(0 0 40g 0.2n)
rsource source rf_out 50
rload rf_out 0 50
vtap rf_out tap dc 0 ac 0

* enable: buffer edge of 80 ps through 250 ohm
ven enable 0 dc {vdig} pwl(0 0 1n 0 1.08n {vdig})
renable enable det_en 250

* stand-in for the mirror: the master base through its 130 ohm feed
* At a corner other than typical, vdet_bias is set to the master base voltage of that corner.
vdetsource vdet_source 0 {vdet_bias}
rdet vdet_source vdet 130

xdut tap det_en vdet det_p det_n vdd 0 bitra_detector

.options method=gear reltol=1e-5 interp
.save v(det_p) v(det_n) v(rf_out) i(vdd)
+ @q.xdut.xqd.qnpn13g2[ic] @q.xdut.xqr.qnpn13g2[ic] @q.xdut.xqsd.qnpn13g2[ic] @q.xdut.xqsr.qnpn13g2[ic]

.control
set num_threads=1
* settling tolerance, averaging window (ten periods) and time of det_en rising
let tolerance = 0.1m
let window = 250p
let enable_time = 1n

* tap load on rf_out, detector on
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
let hbt_off[0] = @q.xdut.xqd.qnpn13g2[ic][off_end]
let hbt_off[1] = @q.xdut.xqr.qnpn13g2[ic][off_end]
let hbt_off[2] = @q.xdut.xqsd.qnpn13g2[ic][off_end]
let hbt_off[3] = @q.xdut.xqsr.qnpn13g2[ic][off_end]
let hbt_off_min_na = minimum(hbt_off) * 1e9
let difference = v(det_p) - v(det_n)
let offset_mv = mean(difference[on_start, on_end]) * 1e3
echo "on_current_ua = $&on_current_ua"
echo "off_current_ua = $&off_current_ua"
echo "hbt_off_min_na = $&hbt_off_min_na"
echo "offset_mv = $&offset_mv"
set offset = "$&offset_mv"

* enable step with 100 mV peak at rf_out, then the same at half the step
* Both runs average whole periods on their own output grid.
alter @vrf[sin] = [ 0 0.2 40g 0.2n ]
foreach step 0.25p 0.125p
  tran $step 13n 0 $step
  rusage trantime
  if time[length(time) - 1] < 12.99n
    echo "error: the RF transient stopped early"
    quit 1
  end
  let points = 25p / $step
  let final_start = 11n / $step
  let final_end = final_start + 80 * points - 1
  let difference = v(det_p) - v(det_n)
  let final = mean(difference[final_start, final_end])
  let window_points = window / $step
  let settled = 0
  let first = enable_time / $step
  while first + window_points - 1 < final_start
    let average = mean(difference[first, first + window_points - 1])
    if abs(average - final) > tolerance
      let settled = (first + window_points) * $step - enable_time
    end
    let first = first + window_points
  end
  let tone = v(rf_out)[final_start, final_end]
  let rf_peak_mv = (maximum(tone) - minimum(tone)) / 2 * 1e3
  let det_mv = final * 1e3
  let settle_ns = settled * 1e9
  if $step = 0.25p
    echo "det_mv = $&det_mv"
    echo "rf_peak_mv = $&rf_peak_mv"
    echo "settle_ns = $&settle_ns"
    set coarse = "$&det_mv"
  else
    let resolution_mv = abs(det_mv - $coarse)
    echo "resolution_mv = $&resolution_mv"
  end
end

* transfer curve, det_en high from the start
alter @ven[pwl] = [ 0 $&vdig_level 1n $&vdig_level ]
foreach millivolts 25 50 100 200
  let amplitude = 2 * $millivolts * 1m
  alter @vrf[sin] = [ 0 $&amplitude 40g 0.1n ]
  tran 0.25p 4n 0 0.25p
  if time[length(time) - 1] < 3.99n
    echo "error: the sweep transient stopped early"
    quit 1
  end
  let final_start = 3n / 0.25p
  let final_end = final_start + 40 * 100 - 1
  let difference = v(det_p) - v(det_n)
  let reading = mean(difference[final_start, final_end]) * 1e3
  let tone = v(rf_out)[final_start, final_end]
  let peak = (maximum(tone) - minimum(tone)) / 2 * 1e3
  echo "det_{$millivolts}_mv = $&reading"
  set reading_$millivolts = "$&reading"
  set peak_$millivolts = "$&peak"
end

* square law with a quartic correction through the two smallest points, V = k A^2 + c A^4
let y1 = ($reading_25 - $offset) / ($peak_25 * $peak_25)
let y2 = ($reading_50 - $offset) / ($peak_50 * $peak_50)
let x1 = $peak_25 * $peak_25
let x2 = $peak_50 * $peak_50
let k_per_v = (y1 * x2 - y2 * x1) / (x2 - x1) * 1e3
echo "k_per_v = $&k_per_v"
quit 0
.endc
.end
