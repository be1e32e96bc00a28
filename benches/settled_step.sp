the VFC from the preset's settled state at one VI
.lib sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/spice/vfc.spice
.param vdd=1.8
* gear at reltol 1e-4, the setting that the convergence study chose (design description, Solver setting)
.options method=gear reltol=1e-4 noinit

vsupply vdd 0 {vdd}
.param vi = 0.6
.csparam input = {vi}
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

* a coarse first run, doubled until it holds three rising edges, at most four times (4 to 32 us), learns
* the period, so that a converter which does not oscillate fails its measures instead of running on; it
* sets only the measured run's length and step bound, so it runs at reltol 1e-3
option reltol=1e-3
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
* at most a thousandth of the period a step; a 250th read F up to 0.76 % high in the convergence study
let limit = (third - second) / 1000
set maximum = "$&limit"
set run = "$&span"
option reltol=1e-4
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
* every vector that the transfer, supply and start-up benches read, since they share this run
wrdata step.data v(fout) i(vsupply) v(xvfc.c) v(xvfc.vl) v(xvfc.vh) v(xvfc.preset) v(xvfc.x) v(xvfc.gate) v(xvfc.bias_amplifier) v(xvfc.ncas) v(xvfc.pcas) v(xvfc.ptat) v(xvfc.ctat) v(xvfc.divided) v(xvfc.discharge_reference) v(xvfc.lower_bias) v(xvfc.upper_bias) v(xvfc.y)

meas tran start when v(fout)=$level rise=3
meas tran finish when v(fout)=$level rise=9
let frequency_mhz = 6 / (finish - start) / 1e6
meas tran x_mean avg v(xvfc.x) from=$&start to=$&finish
let x_error_mv = 1000 * (x_mean - input)
let over_high = v(xvfc.c) - v(xvfc.vh)
let under_low = v(xvfc.vl) - v(xvfc.c)
meas tran high_crossing when over_high=0 rise=1 td=$&start
meas tran high_decision when v(xvfc.above)=$level rise=1 td=$&high_crossing
meas tran low_crossing when under_low=0 rise=1 td=$&start
meas tran low_decision when v(xvfc.below)=$level rise=1 td=$&low_crossing
let high_delay_ns = 1e9 * (high_decision - high_crossing)
let low_delay_ns = 1e9 * (low_decision - low_crossing)
echo "step at VI $&input V: $&frequency_mhz MHz by the deck's count, X - VI $&x_error_mv mV, upper comparator delay $&high_delay_ns ns, lower $&low_delay_ns ns"
echo "step bound $maximum s"
.endc
.end
