comparator bench: tail floor, gain ceiling, delay at both thresholds and input capacitance
.lib sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/spice/comparator.spice

* operating point from arrangelib/sizing/sized.toml at tt
.param vdd = 1.8
.param is1 = 0.672194u
.param r1 = 399.978k
.param vy = 0.45
.param ratio = 2
.param cint = 0.53289p
.param ilow = {(is1 + (0.6 - vy) / r1) / ratio}
.param ihigh = {(is1 + (1.8 - vy) / r1) / ratio}
.param slow = {ilow / cint}
.param fast = {ihigh / cint}

* window until the window block takes its place: VL flat, the width rising 1.2e-3/K from 0.4 V at 27 C
.param vl = 0.87
.param width = 0.4
.param tc = 1.2e-3
.param halfway = {vdd / 2}
.param offset = 10m
.param lead = 0.15
.csparam supply = {vdd}
.csparam cint = {cint}
.csparam ilow = {ilow}
.csparam ihigh = {ihigh}
.csparam slow = {slow}
.csparam fast = {fast}
.csparam lead = {lead}

vsupply vdd 0 {vdd}
vbiassupply bsupply 0 {vdd}
vlow vl 0 {vl}
bhigh vh 0 v = {vl} + {width} * (1 + {tc} * (temper - 27))
vhalf half 0 {halfway}
vcm cm 0 1.1

* One comparator at each tail current, its inputs set by mode. Mode 1 ramps inp up through VH and mode 2
* ramps inn down through VL with the inputs swapped, each from 150 mV before the threshold. Mode 3 sweeps
* the common mode with inp 10 mV under inn, so that the second stage is off and the comparator's supply
* current is its tail and its followers. Mode 4 sweeps the gain, with a loop through a filter far below
* 1 Hz holding the output at half supply.
vmode mode 0 1
ibias1 bsupply b1 {ilow}
bplus1 p1 0 v = v(mode) < 1.5 ? v(vh) - {lead} + {slow} * time : v(mode) < 2.5 ? v(vl) : v(mode) < 3.5 ? v(cm) - {offset} : v(cm)
bminus1 n1 0 v = v(mode) < 1.5 ? v(vh) : v(mode) < 2.5 ? v(vl) + {lead} - {slow} * time : v(mode) < 3.5 ? v(cm) + {offset} : v(cm) + v(f1) - v(half)
vsignal1 p1 i1 dc 0 ac 1
vtail1 vdd t1 0
xslow i1 n1 out1 b1 t1 0 comparator
rfilter1 out1 f1 1g
cfilter1 f1 0 1
ibias2 bsupply b2 {ihigh}
bplus2 p2 0 v = v(mode) < 1.5 ? v(vh) - {lead} + {fast} * time : v(mode) < 2.5 ? v(vl) : v(mode) < 3.5 ? v(cm) - {offset} : v(cm)
bminus2 n2 0 v = v(mode) < 1.5 ? v(vh) : v(mode) < 2.5 ? v(vl) + {lead} - {fast} * time : v(mode) < 3.5 ? v(cm) + {offset} : v(cm) + v(f2) - v(half)
vsignal2 p2 i2 dc 0 ac 1
vtail2 vdd t2 0
xfast i2 n2 out2 b2 t2 0 comparator
rfilter2 out2 f2 1g
cfilter2 f2 0 1

.control
* one thread a run, since ngspice otherwise takes two for the device models
set num_threads = 1
op
let width = v(vh) - v(vl)
let low = v(vl)
let high = v(vh)
let half_slow = cint * width / ilow
let half_fast = cint * width / ihigh
let centre = (low + high) / 2
let before = high - 0.1
let stop = lead / slow + 0.3 * half_slow
let most = half_fast / 500
let middle = supply / 2
set vl = $&low
set vh = $&high
set half_slow = $&half_slow
set half_fast = $&half_fast
set centre = $&centre
set before = $&before
set stop = $&stop
set most = $&most
set middle = $&middle

* delays, each from the threshold crossing to the output's half-supply crossing, and the charge that inp
* draws over the 100 mV below VH
tran $most $stop 0 $most
meas tran cross_slow when v(p1)=$vh cross=1 > /dev/null
meas tran out_slow when v(out1)=$middle rise=1 > /dev/null
meas tran cross_fast when v(p2)=$vh cross=1 > /dev/null
meas tran out_fast when v(out2)=$middle rise=1 > /dev/null
meas tran near when v(p1)=$before cross=1 > /dev/null
meas tran charge integ i(vsignal1) from=near to=cross_slow > /dev/null
let delay = out_slow - cross_slow
set delay_high_slow = $&delay
let delay = out_fast - cross_fast
set delay_high_fast = $&delay
let cin = charge / 0.1
set cin = $&cin

alter vmode dc = 2
tran $most $stop 0 $most
meas tran cross_slow when v(n1)=$vl cross=1 > /dev/null
meas tran out_slow when v(out1)=$middle rise=1 > /dev/null
meas tran cross_fast when v(n2)=$vl cross=1 > /dev/null
meas tran out_fast when v(out2)=$middle rise=1 > /dev/null
let delay = out_slow - cross_slow
set delay_low_slow = $&delay
let delay = out_fast - cross_fast
set delay_low_fast = $&delay

* floor: the lowest common mode at which the tail stays within 5 % of its value at the window's middle;
* the followers draw their own constant share of the supply, read at 0 V where the pair is off
alter vmode dc = 3
dc vcm 0 $&supply 2m
meas dc rest_slow find i(vtail1) at=0 > /dev/null
meas dc rest_fast find i(vtail2) at=0 > /dev/null
let tail_slow = i(vtail1) - rest_slow
let tail_fast = i(vtail2) - rest_fast
meas dc middle_slow find tail_slow at=$centre > /dev/null
meas dc middle_fast find tail_fast at=$centre > /dev/null
let least = 0.95 * middle_slow
meas dc floor_slow when tail_slow=$&least cross=1 > /dev/null
let least = 0.95 * middle_fast
meas dc floor_fast when tail_fast=$&least cross=1 > /dev/null
let floor = floor_slow
if floor_fast > floor_slow
  let floor = floor_fast
end
set floor = $&floor

* ceiling: the common mode above the middle at which the small-signal gain has halved, the lower of the two
alter vmode dc = 4
set ceiling = $&supply
set step = 10m
alter vcm dc = $centre
ac lin 1 1 1
let gain = mag(v(out1))
set first_slow = $&gain
set last_slow = $&gain
let gain = mag(v(out2))
set first_fast = $&gain
set last_fast = $&gain
set open_slow = 1
set open_fast = 1
let count = floor((supply - $centre) / $step)
set common = $centre
repeat $&count
  let level = $common + $step
  set common = $&level
  destroy
  alter vcm dc = $common
  ac lin 1 1 1
  let gain = mag(v(out1))
  if $open_slow > 0 and gain < 0.5 * $first_slow
    let crossing = $common - $step * (0.5 * $first_slow - gain) / ($last_slow - gain)
    if crossing < $ceiling
      set ceiling = $&crossing
    end
    set open_slow = 0
  end
  set last_slow = $&gain
  let gain = mag(v(out2))
  if $open_fast > 0 and gain < 0.5 * $first_fast
    let crossing = $common - $step * (0.5 * $first_fast - gain) / ($last_fast - gain)
    if crossing < $ceiling
      set ceiling = $&crossing
    end
    set open_fast = 0
  end
  set last_fast = $&gain
  if $open_slow = 0 and $open_fast = 0
    break
  end
end

let overshoot_low = fast * $delay_low_fast
let overshoot_high = fast * $delay_high_fast
let floor_margin_mv = 1e3 * ($vl - overshoot_low - $floor)
let ceiling_margin_mv = 1e3 * ($ceiling - $vh - overshoot_high)
let delay_high_slow_ns = 1e9 * $delay_high_slow
let delay_high_fast_ns = 1e9 * $delay_high_fast
let delay_low_slow_ns = 1e9 * $delay_low_slow
let delay_low_fast_ns = 1e9 * $delay_low_fast
let fraction_high_slow = $delay_high_slow / $half_slow
let fraction_high_fast = $delay_high_fast / $half_fast
let fraction_low_slow = $delay_low_slow / $half_slow
let fraction_low_fast = $delay_low_fast / $half_fast
let cin_ff = 1e15 * $cin
echo floor $floor V, ceiling $ceiling V (the supply where the gain never halves)
echo mid-range gains $first_slow and $first_fast, overshoot $&overshoot_low V at VL and $&overshoot_high V at VH
echo delays in ns at VH $&delay_high_slow_ns and $&delay_high_fast_ns, at VL $&delay_low_slow_ns and $&delay_low_fast_ns
echo floor_margin_mv = $&floor_margin_mv
echo ceiling_margin_mv = $&ceiling_margin_mv
echo fraction_high_slow = $&fraction_high_slow
echo fraction_high_fast = $&fraction_high_fast
echo fraction_low_slow = $&fraction_low_slow
echo fraction_low_fast = $&fraction_low_fast
echo cin_ff = $&cin_ff
.endc
.end
