# sizes off the 0.01 um drawn-device grid, each of which once built a device 0.005 um larger than asked;
# every case here must be refused before anything is drawn

[[tgate]]
wiring = "tgate"
wn = 7.035
wp = 3.485
l = 1.45
well = true

[[tgate]]
wiring = "tgate"
wn = 0.555
wp = 0.555
l = 0.155

[[tgate]]
wiring = "inverter"
wn = 0.485
wp = 4.955
l = 1.475

[[tgate]]
wiring = "inverter"
wn = 6.045
wp = 2.04
l = 0.315

[[tgate]]
wiring = "nor2"
wn = 6.835
wp = 3.03
l = 0.415

[[tgate]]
wiring = "nor2"
wn = 1.0
wp = 2.0
l = 0.255
