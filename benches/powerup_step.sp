the VFC powered up from 0 V over a 1 us ramp at one VI
.lib sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/spice/vfc.spice
.param vdd=1.8
* gear at reltol 1e-4, the setting that the convergence study chose (design description, Solver setting)
.options method=gear reltol=1e-4 noinit

* The bench command sets the run's length and its step bound from the reference run at the same VI.
.param vi = 0.6
.param length = 5u
.param bound = 1n
.csparam input = {vi}
.csparam length = {length}
.csparam bound = {bound}
vsupply vdd 0 pwl(0 0 1u {vdd})
vvin vin 0 {vi}
xvfc vdd 0 vin fout vfc
cload fout 0 50f
.ic v(xvfc.timer)=0 v(xvfc.boost_timer)=0 v(xvfc.x)=0

.control
* one thread a run, since ngspice otherwise takes two for the device models
set num_threads = 1
set wr_vecnames
set wr_singlescale
tran 1n $&length 0 $&bound uic
wrdata step.data v(fout) v(xvfc.c) v(xvfc.vl) v(xvfc.vh) v(xvfc.preset) v(xvfc.x) v(xvfc.gate) v(xvfc.bias_amplifier) v(xvfc.ncas) v(xvfc.pcas) v(xvfc.ptat) v(xvfc.ctat) v(xvfc.divided) v(xvfc.discharge_reference) v(xvfc.lower_bias) v(xvfc.upper_bias) v(xvfc.y)
echo "power-up at VI $&input V over $&length s"
.endc
.end
