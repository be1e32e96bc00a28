Primitives
==========

Every cell of the VFC is an instance of one of six generators. Each generator
takes a small set of parameters and writes one GDS cell and one SPICE
subcircuit from them. Transistors, MIM capacitor units and xhigh_po resistor
units are drawn by Magic's sky130 device generators without their own guard
rings and are cached under
``build/devices`` by parameter set. The generators place them, draw their
rings and wire them with gdstk. Port labels are drawn in the top cell with
both the text and the pin purpose of their metal. The subcircuit gives each
transistor its width and length only, with no drain and source areas and no
wiring, so a simulation of it leaves out the junction and wiring capacitance
that the extracted netlist carries.

All six exist at this revision, the guard ring, the transmission gate, the
mirror, the diff pair, the capacitor array and the resistor array. The sizes
that every CI run signs off are listed in ``tests/cases/primitives.toml``.

Generators are registered in one table, ``arrangelib.primitives.GENERATORS``.
Each entry gives the build function, the cell-name function, the type and
range of every parameter, and whether the primitive is sensitive. A sensitive
primitive carries its own closed guard ring, which the ring check reads from
that mark, and a cell belongs to the generator whose name starts its own. The
mirror, the diff pair and the two arrays are sensitive. The guard ring and the
transmission gate are not.

Devices
-------

A device is requested by kind, width, length and finger count. Each finger is
a gate between two source and drain columns on met1, and the columns alternate
drain and source from the left as Magic draws them. Gate contacts can be asked
for on the top, the bottom or both. Below 0.26 um of length Magic places the
contacts of neighbouring fingers on alternate sides, which the NOR2 uses to
bring out two gates.

.. list-table::
   :header-rows: 1

   * - Kind
     - Least width
     - Least length
     - Bulk
   * - nfet_01v8
     - 0.42 um
     - 0.15 um
     - substrate, through a p-tap ring
   * - pfet_01v8
     - 0.42 um
     - 0.15 um
     - n-well, through an n-tap ring

Magic's generators draw a device about its centre and snap half its width
and half its length to the 0.005 um grid, so a width or length comes out as
asked only on a 0.01 um grid. Any other value is refused with the two nearest
drawable values. After drawing, the reader measures the diffusion's width and
every finger's length, and refuses a device whose drawn size differs from the
request.

An unknown kind, a size under the kit's least value, a size off the drawn
grid, a kit that is not a sky130 variant installed under ``PDK_ROOT`` and a
missing Magic are refused before anything is written. A failed Magic run
leaves no device in the cache.

Each drawn device is kept in ``build/devices`` as a GDS file and a JSON record
of its parameters, the GDS file's SHA-256 digest and its terminals. A cached
device is used only when both files read, the digest matches, and the record
equals what the GDS measures. Otherwise both files are removed and the device
is drawn again, and the run names the file at fault on standard error.

Magic draws each device in a hidden work folder under ``build/devices``,
named after the device, and removes it afterwards. A draw that is killed
leaves its folder behind, so every build removes such folders before it draws
anything.

From 0.26 um of length Magic contacts every finger at both ends. A contact
that no wire uses is then a met1 pad 0.23 um high and 0.29 um or L - 0.04 um
wide, whichever is more. Up to a length of 0.40 um that is under the met1
minimum area of 0.083 um2, so each generator grows every unused contact below
that area away from the diffusion until it meets it.

A MIM unit is requested by width and length, each from 2 to 30 um on the
0.01 um drawn grid, and an xhigh_po unit by one of the kit's five widths and a
body length of at least 0.51 um on the same grid. Magic draws a body of 0.5 um,
but that unit fails Magic's own P+ poly.1a check at every width. The reader of a MIM unit
refuses one whose capm shape differs from the request, and the reader of a
resistor one whose body, the poly resistor mark, differs in width or length.
Both kinds are cached like transistors.

Terminals
---------

Every terminal, pad and labelled pin is a port with a name, a layer and a
rectangle. A device's ports are named as follows.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Terminal
   * - ``column0`` to ``columnN``
     - met1
     - the source and drain columns of an N-finger device from the left,
       even columns being drains
   * - ``gateF_top``, ``gateF_bottom``
     - met1
     - the gate contacts of finger F that Magic drew
   * - ``well``
     - nwell
     - the n-well of a pfet
   * - ``top``, ``bottom``, ``plate``
     - met4, met4, met3
     - a MIM unit's top plate over its contacts, the bar beside it on the
       bottom plate, and the bottom plate
   * - ``top``, ``bottom``
     - met1
     - the heads of an xhigh_po unit above and below its body

Placing a device or a built cell in a layout returns an instance whose ports
have already moved to where it was placed, so wiring at the level above reads
positions from the instance and never adds offsets by hand. A built cell's
ports are its labelled pins and any port that it defines without a label for
the level above, such as the pads of a transmission gate's tiles.

The SPICE writer has the same reach. Besides transistors it writes
res_xhigh_po units of the kit's widths (0.35, 0.69, 1.41, 2.85 and 5.73 um),
cap_mim_m3_1 units with the top plate first, and instances of other
subcircuits, whose ports are connected by name and written in the child's
order. A subcircuit's text holds each child's definition once, ahead of its
own, so that a block's netlist and its layout can be written from one table
of instances and nets.

Every size in a subcircuit is written with all the digits it was drawn with.
Sizes lie on the 0.005 um grid, so three decimals hold any of them, and the
writer refuses a size off that grid rather than round it. A resistor body of
166.53 um is stated as 166.53, not 166.5, and the sweep keeps such a string as
a regression case.

Guard ring
----------

The ring is a closed band of tap diffusion 0.41 um wide around a given inner
box, contacted along all four sides on li1 and met1. A p-tap ring sits in the
substrate under p+ implant. An n-tap ring sits under n+ implant in an n-well
that covers the ring and its whole inside.

A ring with nothing inside has no device for LVS to match, so each swept case
encloses one 1/0.15 um device whose bulk is the ring's net.

.. list-table::
   :header-rows: 1

   * - Port
     - Case
     - Description
   * - vss
     - ptap
     - the ring, and the bulk of the enclosed nfet
   * - vdd
     - ntap
     - the ring, and the n-well of the enclosed pfet
   * - d, g, s
     - both
     - drain, gate and source of the enclosed device, on met2

A case is named ``guardring_KIND_WIDTHxHEIGHT``, with ``p`` for the decimal
point. The width and height lie on the 0.005 um grid, from 0.005 to 1000 um.
An inner box too small for its device with 0.3 um of clearance is refused with
the least size that fits.

A ring far larger than its device breaks the kit's latch-up rules, LU.2 for a
p-tap and LU.3 for an n-tap, which want every diffusion within 15 um of a tap
contact. A tile therefore refuses an inner box that puts any diffusion 15 um
or more from the middle of the ring's band, where the contacts lie. The device
sits at the centre, so the shorter side of the inner box must stay under about
29.6 um. Magic's check passes boxes up to 29.72 um, so the rule keeps a little
margin. The swept cases ``guardring_ptap_29p58x40`` and
``guardring_ntap_40x29p58`` stand just inside it.

Transmission gate
-----------------

The generator draws an nfet in a p-tap ring with a pfet above it in an n-tap
ring, and wires the pair in one of three ways. Each device sits in its own
ring. Source and drain columns are joined between the rings on met2, and gates
come out on met2 or met3.

.. list-table::
   :header-rows: 1

   * - Wiring
     - Ports
     - Devices
   * - tgate
     - a, b, en, en_b, vdd, vss
     - nfet gated by en and pfet gated by en_b, both between a and b
   * - inverter
     - a, y, vdd, vss
     - one nfet and one pfet, gates on a, drains on y
   * - nor2
     - a, b, y, vdd, vss
     - two nfets in parallel from y to vss, and a series pfet stack from vdd
       to y drawn as one two-finger device with a shared middle diffusion

The parameters are the wiring, the nfet width ``wn``, the pfet width ``wp``
(per finger in the NOR2), the length ``l`` and, for the tgate wiring only,
``well``. Widths run from 0.42 to 100 um and the length from 0.15 to 100 um,
all on the 0.01 um drawn grid. ``well`` is refused with the inverter and NOR2
wirings. With ``well`` set the pfet's n-well and ring become the port
``well`` instead of ``vdd``, so that a bootstrapped switch can drive the well
apart from the supply. A cell is named ``tgate_WIRING_nWN_pWP_lL``, with
``_well`` added for that option.

Rows of units
-------------

The mirror and the diff pair are drawn as rows of equal units inside one guard
ring. A unit is a single-finger device of the requested width and length with
its gate contacted at the bottom, and every unit has a diffusion of its own.
Neighbouring diffusions stand at the kit's diffusion spacing of 0.27 um, and one
n+ or p+ implant covers each row, since the units' own implants would
otherwise stand closer than the implant spacing allows. A second row is the
first one flipped top for bottom, or turned half round, so that its gates face
outwards.

Nets run on horizontal met2 tracks 0.28 um wide at a pitch of 0.42 um. Each
track crosses the whole ring, so the level above can reach it from either
side over the ring's band. A terminal reaches its track by a met1 stub as wide
as the source and drain columns, 0.23 um, ending in a via1. The first track of
a channel stands 0.32 um from the row edge that its stubs leave, which keeps
the via1 landing clear of the other terminals at that edge. The common source
of a row, the rail of a mirror or the tail of a diff pair, is a track across
the middle of the row's diffusion with a via1 on every unit's source column.
Links between tracks are on met3. A link at an end of the array runs over the
outermost dummies, or just outside the outermost units when the rows have no
dummies, so that no gate or drain wire crosses a unit of another branch or
side. Tests trace each net from the GDS and require this of every swept cell.

A row can end in dummies. A dummy is a unit whose gate, source and drain are
joined to the ring's side band by a met1 bar along its gate side, so it sits
on the rail and appears in the subcircuit as a device with all four terminals
on it. The bar stays narrow because a block over whole dummies would be wide
metal, with a larger spacing to the ring, once the units pass 3 um. The ring clears
everything inside it by 0.3 um, and an array that would put a diffusion beyond
the latch-up reach is refused as for the guard ring.

Mirror
------

The mirror draws a ratioed current mirror in its own ring, a p-tap ring for
nfets and an n-tap ring in an n-well for pfets, tied to the rail on which the
sources sit. The first branch is the input. Its drain is tied to the common
gate by a met3 link at the left end of the array, so that the mirror is
diode-connected. With ``gate`` set the input is left undiode-connected and the
common gate is the port ``g``. That form draws current-source banks, the
follower, and single devices such as the pass device M7 with ratios of
``[1]``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Values
     - Default
   * - ``polarity``
     - nfet or pfet
     -
   * - ``w``, ``l``
     - unit width 0.42 to 100 um and length 0.15 to 100 um, on the 0.01 um
       drawn grid
     -
   * - ``ratios``
     - one to eight counts of 1 to 16 units, the input branch first
     -
   * - ``cascode``
     - true or false
     - false
   * - ``dummies``
     - 0 to 4 dummies at each row end
     - 1
   * - ``gate``
     - true or false
     - false

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - d0
     - the input branch's drain, tied to the common gate unless ``gate`` is set
   * - d1 to dN
     - the output branches' drains
   * - g
     - the common gate, with ``gate`` set
   * - vcas
     - the cascode gate line, with ``cascode`` set
   * - vss or vdd
     - the rail, which is the sources, the bulk, the dummies and the ring

The gate track lies below the row and the drain tracks above it, in branch
order from the row outwards. With ``cascode`` set the array is a low-voltage
cascode. The cascode row is the mirror row flipped, so every cascode stands
over its own mirror device, and a met1 link joins the mirror device's drain to
the cascode's source straight up through the drain channel. The cascodes'
drains come down into that channel and their gates go up to the ``vcas``
track above the cascode row. The mirror gates are tied to the input branch's
cascode drain, its top drain. Each stack has its own middle node, named
``midS`` after its slot S in the subcircuit.

Units are placed by ``mirror_row`` in ``arrangelib.primitives.placement``, a
function of the ratios and dummy count alone. Units go in mirror pairs about
the centre of the row, so every branch with an even count has its centroid
there. In a row with an odd total, one unit of an odd branch takes the centre
slot, the input's when its count is odd. Any other odd branches place their
single unit in the innermost slot pairs, in branch order, and so miss the
centre by half a slot or more divided by their count. The remaining pairs are
dealt out from the centre outwards in proportion to each branch's count, which
interleaves the branches rather than nesting them. Every branch therefore
shares the input's centroid when at most one count is odd. The 1/M mirror
with ratios ``[2, 1]`` and one dummy is placed as dummy, input, output, input,
dummy.

Tests also read the placement back from every swept mirror's GDS, without
calling ``mirror_row``. Each unit's row and slot come from its diffusion. Its
branch is the drain track that its output reaches, traced through the metal
from its terminals and through its cascode when there is one. A dummy is a
unit whose every terminal reaches only the rail. The tests require the dummies
at both ends of every row and nowhere else, each branch's count, the centroids
above in um, and each cascode at the same x as its own mirror device and
joined to it.

A cell is named ``mirror_POLARITY_rCOUNTS_wW_lL_dDUMMIES``, the counts joined by
``x``, with ``_cascode`` and ``_gate`` added for those options. The subcircuit
lists every unit and dummy as its own instance, row by row from the left.

Diff pair
---------

The diff pair draws a common-centroid pair with its own ring, tied to the
rail, which is also the bulk of every device. Side p is the units whose gate
is ``inp`` and whose drain is ``outp``, and side n those of ``inn`` and
``outn``. All sources join the tail.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Values
     - Default
   * - ``polarity``
     - nfet or pfet
     -
   * - ``w``, ``l``
     - unit width 0.42 to 100 um and length 0.15 to 100 um, on the 0.01 um
       drawn grid
     -
   * - ``units``
     - units a side, an even number from 2 to 32
     -
   * - ``pattern``
     - ``abba`` for one row, ``abba_baab`` for two
     -
   * - ``dummies``
     - 0 to 4 dummies at each row end
     - 1

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - inp, inn
     - the gates of side p and side n
   * - outp, outn
     - the drains of side p and side n
   * - tail
     - the common source
   * - vss or vdd
     - the bulk, the dummies and the ring

The ``abba`` pattern repeats A B B A along one row, A being side p, so each
side has half its units in each half of every group of four. The
``abba_baab`` pattern is two rows of ``units`` slots, the lower one starting A
B B A and the upper one its complement. Both patterns give the two sides one
centroid for every even unit count, which ``diffpair_rows`` in the same module
returns and a test checks with and without dummies.
Other tests read each swept pair's GDS instead, take each unit's side from the
input and output that its gate and drain reach, and require the dummies at the
row ends, ``units`` units a side, every row to read as the pattern is named,
and one centroid in um for both sides.

The wiring gives each side the same length of wire and the same number of
cuts on its gate and on its drain. In one row the gates come down to two
tracks below the row and the drains go up to two tracks above it. Each stub
to the nearer track runs on to the farther one, so every stub of either side
has the same length and crosses the other side's track once. In two rows the
upper row is turned half round, so its gates face upwards and its drains
leave on the other column of each unit from the lower row's drains. The two
rows share the drain channel between them, each gate has a track above and a
track below the array, and the nearer gate track of one row is the farther of
the other. Since each side has half its units in each row, its stubs add up
to the same length as the other side's. The two tracks of each gate are
joined by a met3 link, inp at the left end and inn at the right, and the two
tail tracks by a met3 link at the middle.

The generator writes what each net's wiring is made of to
``build/reports/CELL.json``, as drawn length in um and number of cuts. A test
requires the two sides to agree there for every swept pair. It also traces
the nets of the top cell from the GDS alone and requires equal metal area on
every layer and equal cut counts for both sides, and it compares one reported
drain length with a hand sum of one ring-wide track and four stubs.

Equal wiring does not give equal coupling to every neighbour. In the two-row
pattern with a multiple of four units a side the array is symmetric under a
half turn that swaps the sides, and the extracted coupling of each side to
every other net agrees to the last printed digit. In one row the farther gate
track lies next to the ring, so in ``diffpair_nfet_abba_u4_w4_l0p5_d1`` inp
couples 2.20 fF to vss against 1.49 fF for inn. The figures are those of
signoff's extraction in ``make test`` (``build/signoff/vfc/netlists``).

A cell is named ``diffpair_POLARITY_PATTERN_uUNITS_wW_lL_dDUMMIES``. The
subcircuit lists every unit and dummy as its own instance.

Capacitor array
---------------

The capacitor array draws cap_mim_m3_1 units in rows and columns on one met3
sheet, which is the common bottom plate ``bot``. Each unit keeps the met4 top
plate that Magic draws over its contacts, and the met4 bar on its bottom plate
to its right. The units of a group have their top plates joined on met4 into
that group's port, and the whole array sits in its own p-tap ring tied to
``vss``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Values
     - Default
   * - ``w``, ``l``
     - unit width and length, 2 to 30 um on the 0.01 um drawn grid
     -
   * - ``rows``, ``columns``
     - 1 to 16 active units each way
     -
   * - ``groups``
     - the unit count of each top-plate port, one or two counts that fill the
       array
     - one group of every unit
   * - ``dummies``
     - true for a ring of dummy units round the active ones
     - true

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - ``top``, or ``top1`` and ``top2``
     - met4
     - the top plates of each group, on a bus at the left (first group) or
       right (second group) of the array
   * - ``bot``
     - met3
     - the bottom plate, labelled on the sheet's lower edge where no
       capacitor lies over it
   * - ``vss``
     - met1
     - the p-tap ring

Units are placed by ``capacitor_grid`` in ``arrangelib.primitives.placement``.
Sites go in pairs that mirror each other through the centre of the array, and
the centre site of an odd array takes a unit of a group with an odd count. The
pairs are dealt out along a serpentine through the lower half in proportion to
each group's count, so two equal groups form a checkerboard and a 1:2 pair of
groups interleaves. Every group's centroid falls on the centre when at most one
count is odd. With two odd counts the last pair dealt is split between them,
and both centroids miss the centre, as in the split pair ``[1, 1]``. The build
then prints one note on standard error giving each group's miss in um, measured
from the drawn capacitors, and the cell's report keeps the same figures under
``centroid_miss_um``. For the swept ``caparray_w4_l4_1x2_g1x1`` the note reads
``top1 by (-3.13, 0) um and top2 by (3.13, 0) um``.

Each group's top plates are joined without crossing the other group's. The
first group leaves every unit upwards and the second downwards, each by a met4
stub 0.8 um wide from the middle of the top plate to a strap in the channel
between rows. The first group's straps run to a bus at the left of the array
and the second group's to a bus at the right, so the two combs interleave on
one layer. A third group would have to cross one of them, and is refused. Every
channel next to an active row holds a strap of each group, so that every unit
sees the same metal about it, and every stub has the same length, 0.735 um,
which the generator writes to ``build/reports/CELL.json``. No met4 wire runs
over a unit other than its own stub, and a test traces this from the GDS for
every swept array.

Metal4 keeps 0.4 um from every plate, since a top plate is wide metal under
met4.5b and a dummy's bottom-plate bar is tied to one under met4.5a. A strap
stands 0.4 um clear of the ends of the bottom-plate bars, which reach 0.14 um
past each capacitor into the channel, so a channel is 1.48 um high for one
group and 2.28 um for two. Columns stand 0.4 um apart on the met3 sheet. A
dummy has its top plate joined to its own bottom-plate bar by met4, so both of
its plates are ``bot``, and it appears in the subcircuit as a unit from
``bot`` to ``bot``. Other met3 must stay 1.34 um from any capacitor of the
array (capm.11), which a block placing the array has to keep.

Extraction adds capacitance that the subcircuit does not hold. In signoff's
extraction in the ``.ci/run`` of commit 5761886 (``build/signoff/vfc/netlists``),
``caparray_w6p2_l6p2_2x3_dummies`` has 46.0 fF from top to bot beside its
485.7 fF of MIM units, 30.7 fF from bot to vss and 0.66 fF from top to vss.
By the area and fringe coefficients of Magic's extraction rules for met4 over
met3, about 27 fF of the first is each top plate's met4 counted against the
met3 sheet through the capacitor, where the capm plate lies between them, and
the rest is the straps, stubs and bus over the sheet. The VFC's benches run
the subcircuit until the VFC is laid out, so their figures leave this
capacitance out. The top plate is the port with the least capacitance to the
substrate.

A cell is named ``caparray_wW_lL_ROWSxCOLUMNS``, with ``_gCOUNTS`` for two
groups, the counts joined by ``x``, and ``_dummies`` for the dummy ring. The
subcircuit lists every site as its own instance, row by row from the bottom
left, top plate first.

Resistor array
--------------

The resistor array draws res_xhigh_po units side by side in one row, their
bodies upright, at a pitch of the unit's width plus 0.48 um, which is the
spacing from an xhigh_po body to other poly. One xhigh_po mark covers the row,
and one p+ implant covers the ring and everything in it, since the row's own
implant would stand closer to the ring's than psd.1 allows. The row sits in
its own p-tap ring tied to ``vss``, which is also the bulk of every unit.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Values
     - Default
   * - ``width``
     - 0.35, 0.69, 1.41, 2.85 or 5.73 um
     -
   * - ``length``
     - body length of a unit, 0.51 to 200 um on the 0.01 um drawn grid
     -
   * - ``units``
     - 1 to 64 active units
     -
   * - ``connection``
     - series or parallel
     - series
   * - ``taps``
     - unit boundaries brought out as ports, in rising order, series only
     - none
   * - ``dummies``
     - 0 to 4 dummy units at each end of the row
     - 1

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - ``a``, ``b``
     - met1
     - the ends of the string, or the joined tops and bottoms of parallel
       units
   * - ``tapK``
     - met1
     - the boundary after the K-th unit from ``a``
   * - ``vss``
     - met1
     - the p-tap ring

In series the units form a serpentine. Unit K is joined to unit K + 1 on met1
across their heads, at the top when K is even and at the bottom when it is
odd, so ``a`` is the first unit's bottom head and ``b`` is the last unit's
free head. Every join spans one gap between neighbouring heads, so all joins
are equal, and a boundary that is tapped is labelled on its join. In parallel
one met1 bar across the top heads is ``a`` and one across the bottom heads is
``b``. No wire crosses a body. The dummies of each end have both heads joined
to the ring's side band on met1. A test walks the string from ``a`` to ``b``
on the GDS's met1 and requires it to pass every unit once, in order.

A cell is named ``resarray_wWIDTH_lLENGTH_sUNITS_dDUMMIES`` for a series
string, with ``_tTAPS`` for its taps joined by ``x``, and with ``p`` in place
of ``s`` for parallel units. The subcircuit lists every unit and dummy as its
own instance from the left. The internal nodes of a string are ``midK`` where
they are not tapped.

Values by hand
--------------

``python3 -m arrangelib.checks.values CASES`` computes what every swept
capacitor and resistor array should measure from the model cards of the kit's
combined library, ``libs.tech/combined/sky130.lib.spice``, and compares it with
one ngspice run of the generated subcircuits at tt and at -40, 27 and 125 C.
The combined library is the one that signoff simulates, and every deck the
project writes loads it and no other. ``check_deck`` in ``arrangelib.kit``
refuses a deck that names ``libs.tech/ngspice`` or ``libs.ref``, and a test
reads every deck the project writes.

A MIM unit of drawn width W and length L is ``sw_cap_mim_ca`` (2 fF/um2) times
(W + ``sw_cap_mim_dw``) times (L + ``sw_cap_mim_dw``), with ``sw_cap_mim_dw``
0.15 um. The combined card has no perimeter term. An xhigh_po unit is a body of
``sw_sky130_fd_pr__res_xhigh_po_rs`` (2000 Ohm) times (L - 0.0592 um) over its
effective width, plus two heads of 188.2 Ohm um over the effective width plus
1.41 um. The effective width is W - 0.056 um, less 0.0672 um for each micron by
which W falls short of 0.69 um. The subcircuits name the width-specific models,
such as sky130_fd_pr__res_xhigh_po_0p69, which the combined library maps onto
the generic model at that width, so both names read alike.

ngspice drops the temperature coefficient of the body, whose value is an
expression of its own voltage, and keeps that of the heads (-4.3e-4/K and
-1.3e-5/K2 about 25 C). The hand figures do the same. A library or simulator
that brought the body's coefficient back would fail the check at -40 and
125 C. A plain resistor of known coefficient in the same deck shows that each
temperature was set, and the check fails if it reads otherwise. The voltage
terms of the body are taken as one, since the 10 mV probe moves them by under
0.01 %.

A capacitor is read from the imaginary part of the current of a 1 V AC source
at 1 MHz on one top port, with every other port grounded. A resistor is read
from the DC current of a 10 mV source between ``a`` and the node asked, with
the other signal ports left open. The check reads the parameters and the
expressions it relies on from the model cards and from the tt section of the
library, and fails if any is missing, repeated, shifted by corner or changed.
It fails when any figure differs from its hand figure by 0.1 % or more at any
of the three temperatures, so that a figure 0.5 % off fails as surely as a
factor of two or a series string read as parallel units. ``make values`` runs
it on the sweep, as ``make test`` does.

The table gives the output of ``make layout`` and then ``make values`` on the
sweep at commit e549d21, run on 2026-12-23. Only the hand figure at 27 C is
shown. Those at -40 and 125 C differ from it by the heads' coefficient alone.
Every one of the 48 differences that the run printed, one a figure and
temperature, reads -0.000 % to three decimals.

.. list-table::
   :header-rows: 1

   * - Cell
     - Terminals
     - By hand at 27 C
     - Simulated at -40 C
     - 27 C
     - 125 C
   * - ``caparray_w5_l5_2x2_dummies``
     - top to bot
     - 212.18 fF
     - 212.18 fF
     - 212.18 fF
     - 212.18 fF
   * - ``caparray_w6_l6_3x4_g4x8_dummies``
     - top1 to bot
     - 302.58 fF
     - 302.58 fF
     - 302.58 fF
     - 302.58 fF
   * - ``caparray_w6_l6_3x4_g4x8_dummies``
     - top2 to bot
     - 605.16 fF
     - 605.16 fF
     - 605.16 fF
     - 605.16 fF
   * - ``caparray_w6p2_l6p2_2x3_dummies``
     - top to bot
     - 483.87 fF
     - 483.87 fF
     - 483.87 fF
     - 483.87 fF
   * - ``caparray_w4_l4_1x2_g1x1``
     - top1 to bot
     - 34.445 fF
     - 34.445 fF
     - 34.445 fF
     - 34.445 fF
   * - ``caparray_w4_l4_1x2_g1x1``
     - top2 to bot
     - 34.445 fF
     - 34.445 fF
     - 34.445 fF
     - 34.445 fF
   * - ``resarray_w0p69_l17p1_s8_d1``
     - a to b
     - 431.52 kOhm
     - 431.48 kOhm
     - 431.52 kOhm
     - 431.27 kOhm
   * - ``resarray_w1p41_l10_p4_d1``
     - a to b
     - 3.7049 kOhm
     - 3.704 kOhm
     - 3.7049 kOhm
     - 3.6991 kOhm
   * - ``resarray_w0p69_l5_s6_t2x4_d1``
     - a to tap2
     - 31.54 kOhm
     - 31.531 kOhm
     - 31.54 kOhm
     - 31.477 kOhm
   * - ``resarray_w0p69_l5_s6_t2x4_d1``
     - a to tap4
     - 63.08 kOhm
     - 63.061 kOhm
     - 63.08 kOhm
     - 62.954 kOhm
   * - ``resarray_w0p69_l5_s6_t2x4_d1``
     - a to b
     - 94.621 kOhm
     - 94.592 kOhm
     - 94.62 kOhm
     - 94.43 kOhm
   * - ``resarray_w2p85_l3_s2_d2``
     - a to b
     - 4.3891 kOhm
     - 4.3844 kOhm
     - 4.3891 kOhm
     - 4.3582 kOhm
   * - ``resarray_w5p73_l2_p2_d0``
     - a to b
     - 0.36859 kOhm
     - 0.3679 kOhm
     - 0.36859 kOhm
     - 0.36402 kOhm
   * - ``resarray_w0p35_l4_s3_d0``
     - a to b
     - 87.872 kOhm
     - 87.855 kOhm
     - 87.872 kOhm
     - 87.757 kOhm
   * - ``resarray_w0p35_l0p51_s2_d1``
     - a to b
     - 7.0975 kOhm
     - 7.0858 kOhm
     - 7.0975 kOhm
     - 7.0205 kOhm
   * - ``resarray_w0p69_l166p53_s2_d1``
     - a to b
     - 1050.7 kOhm
     - 1050.6 kOhm
     - 1050.7 kOhm
     - 1050.6 kOhm

The resistor case of the sweep nearest R1 is eight 0.69 x 17.1 um units. It
reads 431.5 kOhm in the combined library, not the 399.7 kOhm it was sized for
from the older library, whose width-specific models read about 8 % lower. The
sizing of R1 belongs to the sizing script, and no figure of the older library
carries over to this project.

Ring check
----------

``python3 -m arrangelib.checks.ring GDS [CELL]`` proves the guard rings that
extraction cannot see. CELL defaults to the file's only top cell. For that
cell and every instance under it whose generator is sensitive, it flattens
the sensitive cell and proves four things. Every device body lies in a
hole of one closed tap ring, all of them in the same hole. A body is a
diffusion, a resistor's poly resistor mark or a MIM unit's capm shape. The ring
sits in the well or substrate that it taps. The ring has at least one licon and
one mcon on each of its four bands, not counting the corners. A vdd or vss text
label of that cell itself lies on met1 that reaches the ring's mcons.

A ring counts as closed only if its tap is at least the kit's tap width of
0.15 um across all the way round, so two bands that meet at a single corner
point, or through a narrower neck, leave it open. The pieces of a ring may abut
edge to edge.

An n-tap ring must lie wholly in one n-well, and that n-well must also hold
every pfet diffusion inside the ring, taken as any diffusion under p+ implant.
A p-tap ring must not overlap any n-well, since a p-tap in an n-well does not
tap the substrate.

The ring must lie under exactly one of the two implants, which makes it a
p-tap or an n-tap ring. A p-tap ring must be tied to vss and hold no pfet, and
an n-tap ring must be tied to vdd and hold no nfet, an nfet being any diffusion
under n+ implant. A ring of the other kind would leave those devices' bodies
untied.

One line is printed for each sensitive instance, ``ring: pass`` or ``ring:
FAIL`` followed by the instance's path and origin and what was found or every
reason it failed. The last line is ``ring: PASS N sensitive instances`` with
exit code 0, or ``ring: FAIL K of N sensitive instances`` with exit code 1. A
cell with no sensitive instance fails. A missing or unreadable file, a missing
cell, and a file of several top cells with none named are errors with exit
code 2.

``make ring`` runs the check on every swept cell whose generator is
sensitive, as ``make test`` does before signoff. The cells come from
``python3 -m arrangelib.build CASES --sensitive``, which prints them without
building anything.

Planted faults
--------------

Three faults are planted by signoff's ``[[fault]]`` entries in
``signoff/vfc.toml``, each a patch under ``tests/faults/`` applied to a copy
of the project. ``diffpair_spacing`` places the diff pair's units 0.17 um
apart, under the diffusion spacing, and must fail drc. ``diffpair_ring``
removes the pair's ring after it is drawn, and ``make ring`` must fail with
``lie in no closed tap ring``. ``caparray_top_plate`` leaves the first active
unit of every capacitor array without its stub, so that its top plate is off
its group's strap in the layout while the subcircuit still joins it, and must
fail lvs.

Cases files
-----------

``python3 -m arrangelib.build CASES --out build`` builds every case of a TOML
file into ``build/gds`` and ``build/spice``, and the wiring reports of the
diff pairs and both arrays into ``build/reports``. Each generator is an array of tables, such as
``[[guardring]]`` or ``[[mirror]]``, one table a case. Every case is
checked against the generator's declared parameters before anything is
written. A missing key without a default, an unknown key, a value of the wrong
type (a boolean or a string for a size, a number for ``well``, a fraction or
a boolean for a count, anything but a list for ``ratios``, ``groups`` or
``taps``), a size that is not finite or not positive, a size or count out of
range or off its grid, a resistor width that the kit does not offer, an odd
number of diff pair units, a refused combination of keys such as groups that
do not fill the array or taps on parallel units, two cases of one cell name, a
generator with no cases and a file with no cases each stop the run with one line that names the file, the
case and the key. Nothing is written in the output folder.

Every cell is then built in memory before any is written, so a case that its
generator refuses, such as a ring too small for its device, leaves no cell of
the run behind. The devices drawn up to that point stay in the cache. Any
other failure, such as an output folder that cannot be written, is also
reported in one line. The exit code is 1 in every case. A command line that
the argument parser cannot read prints the usage and exits with 2.

``tests/cases/refused.toml`` lists sizes off the drawn grid that once built a
device larger than asked, and a test requires each to be refused. Their
drawable neighbours are swept in ``tests/cases/primitives.toml``.
