window thresholds over temperature and supply
.lib sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/spice/bias.spice
.include ../build/spice/window.spice
.param vdd=1.8
.param supply={vdd}
.options method=gear

* the reference powers up from 0 V, since an operating point from nothing can land in a false state
vsup vdd 0 pwl(0 0 1u {supply})
vamp bias_amplifier 0 0.6
vfol bias_follower 0 0.6
xbias bias_amplifier bias_follower ncas pcas bias_good ptat ctat vdd 0 bias
xdut vl vh ptat ctat pcas vdd 0 window
btemp thermometer 0 v=temper

.control
* one thread a run, since ngspice otherwise takes two for the device models
set num_threads = 1
save all @m.xdut.xptat_feed.xmp6.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xptat_feed.xmp6.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xctat_feed.xmp9.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xctat_feed.xmp9.msky130_fd_pr__pfet_01v8[vdsat]

* at the corner's temperature and supply
tran 5n 10u uic
let last = length(time) - 1
let corner_temp = v(thermometer)[last]
let width = v(vh)[last] - v(vl)[last]
let nominal = 0.4 * (1 + 1.2e-3 * (corner_temp - 27))
let error = 100 * (width - nominal) / nominal
let corner_vl_value = v(vl)[last]
set corner_vl = $&corner_vl_value
let corner_vh_value = v(vh)[last]
set corner_vh = $&corner_vh_value
set corner_width = $&width
set corner_error = $&error

* line and cascode headroom, at the corner's temperature
alterparam supply = 1.62
reset
tran 5n 10u uic
let last = length(time) - 1
let ptat_margin = abs(@m.xdut.xptat_feed.xmp6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xptat_feed.xmp6.msky130_fd_pr__pfet_01v8[vdsat])
let ctat_margin = abs(@m.xdut.xctat_feed.xmp9.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xctat_feed.xmp9.msky130_fd_pr__pfet_01v8[vdsat])
let margin = 1000 * ctat_margin
if ptat_margin < ctat_margin
  let margin = 1000 * ptat_margin
end
set margin = $&margin
let low_vh_value = v(vh)[last]
set low_vh = $&low_vh_value
let low_width = v(vh)[last] - v(vl)[last]
set low_width = $&low_width
alterparam supply = 1.98
reset
tran 5n 10u uic
let last = length(time) - 1
let vh_line = 100 * (v(vh)[last] - $low_vh) / $corner_vh / 0.36
let width_line = 100 * (v(vh)[last] - v(vl)[last] - $low_width) / $corner_width / 0.36
set vh_line = $&vh_line
set width_line = $&width_line

* drift, from runs at -40, 27 and 125 C at the corner's supply
alterparam supply = $&vdd
reset
set temp = -40
tran 5n 10u uic
let last = length(time) - 1
let cold_vl_value = v(vl)[last]
set cold_vl = $&cold_vl_value
let cold_width = v(vh)[last] - v(vl)[last]
set cold_width = $&cold_width
set temp = 125
tran 5n 10u uic
let last = length(time) - 1
let hot_vl_value = v(vl)[last]
set hot_vl = $&hot_vl_value
let hot_width = v(vh)[last] - v(vl)[last]
set hot_width = $&hot_width
set temp = 27
tran 5n 10u uic
let last = length(time) - 1
let room_vl = v(vl)[last]
let room_width = v(vh)[last] - v(vl)[last]
let drift = 1000 * abs($cold_vl - room_vl)
if abs($hot_vl - room_vl) > abs($cold_vl - room_vl)
  let drift = 1000 * abs($hot_vl - room_vl)
end
let slope = ($hot_width - $cold_width) / room_width / 165

echo "vl = $corner_vl"
echo "vh = $corner_vh"
echo "width = $corner_width"
echo "width_error_pct = $corner_error"
echo "vl_room = $&room_vl"
echo "vl_drift_mv = $&drift"
echo "width_slope_per_k = $&slope"
echo "vh_line_pct_per_v = $vh_line"
echo "width_line_pct_per_v = $width_line"
echo "cascode_margin_mv = $margin"
.endc
.end
