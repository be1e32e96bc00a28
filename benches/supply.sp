supply current of the VFC at VI = 1.8 V over whole periods
.lib sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/spice/vfc.spice
.param vdd=1.8
.options method=gear noinit

vsupply vdd 0 {vdd}
vvin vin 0 1.8
xvfc vdd 0 vin fout vfc
cload fout 0 50f

* the run starts in the preset's settled state, as the transfer bench's does
.ic v(xvfc.timer)={vdd} v(xvfc.boost_timer)={vdd} v(xvfc.x)=1.8

.control
* one thread a run, since ngspice otherwise takes two for the device models
set num_threads = 1
set wr_vecnames
set wr_singlescale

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
wrdata supply.data v(fout) i(vsupply)
.endc
.end
