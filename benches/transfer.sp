transfer of the VFC, VI = 0.6 to 1.8 V in 0.2 V steps
.lib sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/spice/vfc.spice
.param vdd=1.8
.options method=gear noinit

vsupply vdd 0 {vdd}
.param vi = 0.6
* the planted faults' row at tt sets outer_steps = 1 and runs VI = 0.6 and 1.8 V alone
.param outer_steps = 0
.csparam outer_steps = {outer_steps}
vvin vin 0 {vi}
xvfc vdd 0 vin fout vfc
cload fout 0 50f

* The operating point is taken with the preset and boost timers held at the supply, so that the run starts
* in the preset's own state with A1 boosted and every bias line settled, and the converter starts when the
* timers run out. X is held at VI as well, because the solver otherwise found states with X near 3 V and
* both comparators high, which never oscillate, or overflowed R1's body expression on the way.
.ic v(xvfc.timer)={vdd} v(xvfc.boost_timer)={vdd} v(xvfc.x)={vi}

.control
* one thread a run, since ngspice otherwise takes two for the device models
set num_threads = 1
set wr_vecnames
set wr_singlescale
if outer_steps > 0.5
  set steps = ( "0600" "1800" )
else
  set steps = ( "0600" "0800" "1000" "1200" "1400" "1600" "1800" )
end
foreach step $steps
  * each step starts afresh, since an operating point taken from the last step's can fail to converge
  let input = $step / 1000
  set vi = "$&input"
  alterparam vi = $vi
  reset
  * a coarse first run, doubled until it holds three rising edges, at most four times (4 to 32 us), learns
  * the period, so that a converter which does not oscillate fails its measures instead of running on
  set stop = 4e-6
  repeat 4
    tran 4n $stop 0 4n
    let half = v(vdd)[0] / 2
    set level = "$&half"
    let high = v(fout) gt $level
    let points = length(high)
    let rises = high[1,points - 1] - high[0,points - 2]
    let edges = mean(rises gt 0.5) * (points - 1)
    if edges >= 3
      break
    end
    let next = 2 * $stop
    set stop = "$&next"
  end
  meas tran second when v(fout)=$level rise=2
  meas tran third when v(fout)=$level rise=3
  * two settling and six measured periods after the first rising edge, and one to spare; the run is
  * lengthened, at most twice, until it holds them, since the first periods after the preset may differ
  * from the rest
  let span = third + 7 * (third - second)
  * at most a thousandth of the period a step: against 0.1 ns at ff_cold and VI = 1.8 V, a fixed step
  * of 1 ns read the frequency 1.5 % high and one of 0.25 ns 0.24 % high
  let limit = (third - second) / 1000
  set maximum = "$&limit"
  set run = "$&span"
  repeat 3
    tran 1n $run 0 $maximum
    let high = v(fout) gt $level
    let points = length(high)
    let rises = high[1,points - 1] - high[0,points - 2]
    let edges = mean(rises gt 0.5) * (points - 1)
    if edges >= 9
      break
    end
    let span = 1.5 * $run
    set run = "$&span"
  end
  wrdata transfer_vi{$step}.data v(fout)

  meas tran start when v(fout)=$level rise=3
  meas tran finish when v(fout)=$level rise=9
  let frequency_mhz = 6 / (finish - start) / 1e6
  meas tran x_mean avg v(xvfc.x) from=$&start to=$&finish
  let x_error_mv = 1000 * (x_mean - $vi)
  let over_high = v(xvfc.c) - v(xvfc.vh)
  let under_low = v(xvfc.vl) - v(xvfc.c)
  meas tran high_crossing when over_high=0 rise=1 td=$&start
  meas tran high_decision when v(xvfc.above)=$level rise=1 td=$&high_crossing
  meas tran low_crossing when under_low=0 rise=1 td=$&start
  meas tran low_decision when v(xvfc.below)=$level rise=1 td=$&low_crossing
  let high_delay_ns = 1e9 * (high_decision - high_crossing)
  let low_delay_ns = 1e9 * (low_decision - low_crossing)
  echo "step at VI $vi V: $&frequency_mhz MHz by the deck's count, X - VI $&x_error_mv mV, upper comparator delay $&high_delay_ns ns, lower $&low_delay_ns ns"
end
.endc
.end
