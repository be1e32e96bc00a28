# sizes swept by make layout; every cell named here is listed in signoff/vfc.toml

[[guardring]]
kind = "ptap"
width = 3.0
height = 3.0

[[guardring]]
kind = "ptap"
width = 4.0
height = 6.0

[[guardring]]
kind = "ptap"
width = 8.0
height = 5.0

[[guardring]]
kind = "ntap"
width = 3.0
height = 3.5

[[guardring]]
kind = "ntap"
width = 5.0
height = 4.0

[[guardring]]
kind = "ntap"
width = 6.0
height = 8.0

[[tgate]]
wiring = "tgate"
wn = 1.0
wp = 2.0
l = 0.15

[[tgate]]
wiring = "tgate"
wn = 2.0
wp = 4.0
l = 0.15
well = true

[[tgate]]
wiring = "tgate"
wn = 4.0
wp = 4.0
l = 0.5

[[tgate]]
wiring = "inverter"
wn = 0.5
wp = 1.0
l = 0.15

[[tgate]]
wiring = "inverter"
wn = 1.0
wp = 2.0
l = 0.15

[[tgate]]
wiring = "inverter"
wn = 1.0
wp = 1.0
l = 1.0

[[tgate]]
wiring = "nor2"
wn = 0.5
wp = 1.0
l = 0.15

[[tgate]]
wiring = "nor2"
wn = 1.0
wp = 2.0
l = 0.15

[[tgate]]
wiring = "nor2"
wn = 1.0
wp = 2.0
l = 0.5
