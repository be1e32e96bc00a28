start-up of the VFC after a 1 us supply ramp, at VI = 0.6, 1.2 and 1.8 V
.lib sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/spice/vfc.spice
.param vdd=1.8
.options method=gear noinit

* The reference run starts in the preset's settled state, as the transfer bench's runs do. The power-up
* run sets settled to 0, so that the supply ramps from 0 V and every node starts at 0 V.
.param vi = 0.6
.param settled = 1
* the planted faults' row at tt sets lowest_step = 1 and runs VI = 0.6 V alone
.param lowest_step = 0
.csparam lowest_step = {lowest_step}
vsupply vdd 0 pwl(0 {settled * vdd} 1u {vdd})
vvin vin 0 {vi}
xvfc vdd 0 vin fout vfc
cload fout 0 50f
.ic v(xvfc.timer)={settled * vdd} v(xvfc.boost_timer)={settled * vdd} v(xvfc.x)={settled * vi}

.control
* one thread a run, since ngspice otherwise takes two for the device models
set num_threads = 1
set wr_vecnames
set wr_singlescale
if lowest_step > 0.5
  set steps = ( "0600" )
else
  set steps = ( "0600" "1200" "1800" )
end
foreach step $steps
  let input = $step / 1000
  set vi = "$&input"

  * reference: the transfer bench's run
  alterparam vi = $vi
  alterparam settled = 1
  reset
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
  wrdata startup_vi{$step}_reference.data v(fout) v(xvfc.c) v(xvfc.vl) v(xvfc.vh) v(xvfc.preset) v(xvfc.x) v(xvfc.gate) v(xvfc.bias_amplifier) v(xvfc.ncas) v(xvfc.pcas) v(xvfc.ptat) v(xvfc.ctat) v(xvfc.divided) v(xvfc.discharge_reference) v(xvfc.lower_bias) v(xvfc.upper_bias) v(xvfc.y)
  meas tran start when v(fout)=$level rise=3
  meas tran finish when v(fout)=$level rise=9
  let power_up_length = 1u + 2u + (finish - start)
  if power_up_length < 5u
    let power_up_length = 5u
  end
  set power_up_run = "$&power_up_length"

  * power-up: the row's 2 us and six settled periods past the ramp, and at least 4 us
  alterparam settled = 0
  reset
  tran 1n $power_up_run 0 $maximum uic
  wrdata startup_vi{$step}_powerup.data v(fout) v(xvfc.c) v(xvfc.vl) v(xvfc.vh) v(xvfc.preset) v(xvfc.x) v(xvfc.gate) v(xvfc.bias_amplifier) v(xvfc.ncas) v(xvfc.pcas) v(xvfc.ptat) v(xvfc.ctat) v(xvfc.divided) v(xvfc.discharge_reference) v(xvfc.lower_bias) v(xvfc.upper_bias) v(xvfc.y)
end
.endc
.end
