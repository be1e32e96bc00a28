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
.ic v(xvfc.timer)={vdd}

.control
set wr_vecnames
set wr_singlescale

* short first runs, doubled until they hold three rising edges
let stop = 2u
let edges = 0
while edges < 3
  tran 1n $&stop
  let half = v(vdd)[0] / 2
  set level = "$&half"
  let high = v(fout) gt $level
  let points = length(high)
  let rises = high[1,points - 1] - high[0,points - 2]
  let edges = mean(rises gt 0.5) * (points - 1)
  let stop = 2 * stop
end
meas tran second when v(fout)=$level rise=2
meas tran third when v(fout)=$level rise=3
* two settling and six measured periods after the first rising edge, and three to spare; the run is
* lengthened until it holds them, since the first periods after the preset may differ from the rest
let span = third + 9 * (third - second)
let edges = 0
while edges < 12
  set run = "$&span"
  tran 1n $run
  let high = v(fout) gt $level
  let points = length(high)
  let rises = high[1,points - 1] - high[0,points - 2]
  let edges = mean(rises gt 0.5) * (points - 1)
  let span = 1.5 * span
end
wrdata supply.data v(fout) i(vsupply)
.endc
.end
