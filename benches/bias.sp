bias power-up from a fast and a slow supply ramp
.lib sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/spice/bias.spice
.include ../build/spice/window.spice
.param vdd=1.8
.options method=gear

* two copies of the block, one on each ramp, each loaded by a window block; the consumers' diodes are held at 0.6 V
vfast fast_vdd 0 pwl(0 0 1u {vdd})
vslow slow_vdd 0 pwl(0 0 100u {vdd})
vamp fast_amplifier 0 0.6
vfol fast_follower 0 0.6
vamp_slow slow_amplifier 0 0.6
vfol_slow slow_follower 0 0.6
xdut fast_amplifier fast_follower fast_ncas fast_pcas fast_good fast_ptat fast_ctat fast_vdd 0 bias
xslow slow_amplifier slow_follower slow_ncas slow_pcas slow_good slow_ptat slow_ctat slow_vdd 0 bias
xfast_window fast_vl fast_vh fast_ptat fast_ctat fast_pcas fast_vdd 0 window
xslow_window slow_vl slow_vh slow_ptat slow_ctat slow_pcas slow_vdd 0 window
btemp thermometer 0 v=temper

.control
* one thread a run, since ngspice otherwise takes two for the device models
set num_threads = 1
save all @m.xdut.xstartup.xmn2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xstartup.xmn3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xstartup.xmn4.msky130_fd_pr__nfet_01v8[id]

* fast ramp; uic, since an operating point at 0 V supply can land the resistor nodes in a false state
tran 5n 8u uic
let last = length(time) - 1
let half = v(fast_vdd)[last] / 2

* last rise of bias_good through half the supply, searched back from the end
let index = last
while index > 0
  if v(fast_good)[index] < half
    break
  end
  let index = index - 1
end
let good_fast_us = (time[index] - 1e-6) * 1e6

* the amplifier line within 1 % of its final value
let final = i(vamp)[last]
let index = last
while index > 0
  if abs(i(vamp)[index] - final) > 0.01 * abs(final)
    break
  end
  let index = index - 1
end
let settle_fast_us = (time[index] - 1e-6) * 1e6

* both bias currents against the PTAT target, 0.5 uA at 27 C
let kelvin = v(thermometer)[last] + 273.15
let target = 0.5e-6 * kelvin / 300.15
let amplifier_error = 100 * (i(vamp)[last] - target) / target
let follower_error = 100 * (i(vfol)[last] - target) / target
let current_error = amplifier_error
if abs(follower_error) > abs(amplifier_error)
  let current_error = follower_error
end
let startup_two = @m.xdut.xstartup.xmn2.msky130_fd_pr__nfet_01v8[id]
let startup_three = @m.xdut.xstartup.xmn3.msky130_fd_pr__nfet_01v8[id]
let startup_four = @m.xdut.xstartup.xmn4.msky130_fd_pr__nfet_01v8[id]
let startup_na = 1e9 * (abs(startup_two[last]) + abs(startup_three[last]) + abs(startup_four[last]))
set good_fast = $&good_fast_us
set settle_fast = $&settle_fast_us
set current_error = $&current_error
set startup = $&startup_na

* slow ramp
tran 20n 102u uic
let last = length(time) - 1
let half = v(slow_vdd)[last] / 2
let index = last
while index > 0
  if v(slow_good)[index] < half
    break
  end
  let index = index - 1
end
let good_slow_supply_v = v(slow_vdd)[index]

echo "good_fast_us = $good_fast"
echo "good_slow_supply_v = $&good_slow_supply_v"
echo "settle_fast_us = $settle_fast"
echo "current_error_pct = $current_error"
echo "startup_na = $startup"
.endc
.end
