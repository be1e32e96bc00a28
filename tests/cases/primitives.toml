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

# the widest rings that keep the device within the kit's latch-up reach, tall and wide

[[guardring]]
kind = "ptap"
width = 29.58
height = 40.0

[[guardring]]
kind = "ntap"
width = 40.0
height = 29.58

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

# the refused sizes of tests/cases/refused.toml, each moved to a drawable neighbour

[[tgate]]
wiring = "tgate"
wn = 7.04
wp = 3.49
l = 1.45
well = true

[[tgate]]
wiring = "tgate"
wn = 0.56
wp = 0.56
l = 0.16

[[tgate]]
wiring = "inverter"
wn = 0.49
wp = 4.96
l = 1.48

[[tgate]]
wiring = "inverter"
wn = 6.04
wp = 2.04
l = 0.32

[[tgate]]
wiring = "nor2"
wn = 6.84
wp = 3.03
l = 0.42

# NOR2 lengths at which Magic contacts both ends of both fingers and two contacts go unused

[[tgate]]
wiring = "nor2"
wn = 1.0
wp = 2.0
l = 0.26

[[tgate]]
wiring = "nor2"
wn = 1.0
wp = 2.0
l = 0.3

[[tgate]]
wiring = "nor2"
wn = 1.0
wp = 2.0
l = 0.4

# mirrors: the 1/M mirror, a cascoded pfet mirror with unequal outputs, a single pass device and a
# cascoded current-source bank

[[mirror]]
polarity = "nfet"
w = 4.0
l = 1.0
ratios = [2, 1]

[[mirror]]
polarity = "pfet"
w = 2.0
l = 0.5
ratios = [1, 1, 3]
cascode = true

[[mirror]]
polarity = "pfet"
w = 4.0
l = 0.5
ratios = [1]
gate = true

[[mirror]]
polarity = "nfet"
w = 1.0
l = 0.5
ratios = [2, 3, 3]
cascode = true
gate = true
dummies = 2

# diff pairs: a comparator pair of 16/0.5 a side, an A1 pair of 40/1 a side, and two small pfet pairs

[[diffpair]]
polarity = "nfet"
w = 4.0
l = 0.5
units = 4
pattern = "abba"

[[diffpair]]
polarity = "nfet"
w = 10.0
l = 1.0
units = 4
pattern = "abba_baab"

[[diffpair]]
polarity = "pfet"
w = 1.0
l = 0.15
units = 2
pattern = "abba"

[[diffpair]]
polarity = "pfet"
w = 2.0
l = 0.5
units = 2
pattern = "abba_baab"
dummies = 2

# two units a side in two rows with no dummies, whose gate links once stood too near the tail link

[[diffpair]]
polarity = "pfet"
w = 0.42
l = 0.15
units = 2
pattern = "abba_baab"
dummies = 0

# long wide dummies, whose tie to the ring was once a block of wide met1 too near the ring's band

[[mirror]]
polarity = "nfet"
w = 12.0
l = 6.0
ratios = [1]
cascode = true
gate = true
dummies = 2

# capacitor arrays: a small one in its dummy ring, a 1:2 ratioed pair of groups, one near the
# integrating capacitor's 0.5 pF, and a split pair of units with no dummies

[[caparray]]
w = 5.0
l = 5.0
rows = 2
columns = 2

[[caparray]]
w = 6.0
l = 6.0
rows = 3
columns = 4
groups = [4, 8]

[[caparray]]
w = 6.2
l = 6.2
rows = 2
columns = 3

[[caparray]]
w = 4.0
l = 4.0
rows = 1
columns = 2
groups = [1, 1]
dummies = false

# resistor arrays: a string near R1's 400 kOhm, parallel units, a tapped divider, and every kit width

[[resarray]]
width = 0.69
length = 17.1
units = 8

[[resarray]]
width = 1.41
length = 10.0
units = 4
connection = "parallel"

[[resarray]]
width = 0.69
length = 5.0
units = 6
taps = [2, 4]

[[resarray]]
width = 2.85
length = 3.0
units = 2
dummies = 2

[[resarray]]
width = 5.73
length = 2.0
units = 2
connection = "parallel"
dummies = 0

[[resarray]]
width = 0.35
length = 4.0
units = 3
dummies = 0

# the shortest body allowed, one drawn step above the 0.5 um unit that fails Magic's P+ poly.1a

[[resarray]]
width = 0.35
length = 0.51
units = 2

# a body past 100 um with two decimals, which a subcircuit once rounded to four figures

[[resarray]]
width = 0.69
length = 166.53
units = 2
