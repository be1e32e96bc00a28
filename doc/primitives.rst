Primitives
==========

Every cell of the VFC is an instance of one of six generators. Each generator
takes a small set of parameters and writes one GDS cell and one SPICE
subcircuit from them. Transistors are drawn by Magic's sky130 device
generators without their own guard rings and are cached under
``build/devices`` by parameter set. The generators place them, draw their
rings and wire them with gdstk. Port labels are drawn in the top cell with
both the text and the pin purpose of their metal.

Four generators exist at this revision, the guard ring, the transmission
gate, the mirror and the diff pair. The sizes that every CI run signs off are
listed in ``tests/cases/primitives.toml``.

Generators are registered in one table, ``arrangelib.primitives.GENERATORS``.
Each entry gives the build function, the cell-name function, the type and
range of every parameter, and whether the primitive is sensitive. A sensitive
primitive carries its own closed guard ring, which the ring check reads from
that mark, and a cell belongs to the generator whose name starts its own. The
mirror and the diff pair are sensitive, and so will be the capacitor and
resistor arrays. The guard ring and the transmission gate are not.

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

From 0.26 um of length Magic contacts every finger at both ends. A contact
that no wire uses is then a met1 pad 0.23 um high and 0.29 um or L - 0.04 um
wide, whichever is more. Up to a length of 0.40 um that is under the met1
minimum area of 0.083 um2, so each generator grows every unused contact below
that area away from the diffusion until it meets it.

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

Ring check
----------

``python3 -m arrangelib.checks.ring GDS [CELL]`` proves the guard rings that
extraction cannot see. CELL defaults to the file's only top cell. For that
cell and every instance under it whose generator is sensitive, it flattens
the sensitive cell and proves three things. Every device diffusion lies in a
hole of one closed tap ring, all of them in the same hole. The ring has at
least one licon and one mcon on each of its four bands, not counting the
corners. A vdd or vss text label of that cell itself lies on met1 that reaches
the ring's mcons.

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

Two faults of the diff pair are planted by signoff's ``[[fault]]`` entries in
``signoff/vfc.toml``, each a patch under ``tests/faults/`` applied to a copy
of the project. ``diffpair_spacing`` places the units 0.17 um apart, under the
diffusion spacing, and must fail drc. ``diffpair_ring`` removes the pair's
ring after it is drawn, and ``make ring`` must fail with ``lie in no closed
tap ring``.

Cases files
-----------

``python3 -m arrangelib.build CASES --out build`` builds every case of a TOML
file into ``build/gds`` and ``build/spice``, and the diff pairs' wiring
reports into ``build/reports``. Each generator is an array of tables, such as
``[[guardring]]`` or ``[[mirror]]``, one table a case. Every case is
checked against the generator's declared parameters before anything is
written. A missing key without a default, an unknown key, a value of the wrong
type (a boolean or a string for a size, a number for ``well``, a fraction or
a boolean for a count, anything but a list for ``ratios``), a size that is
not finite or not positive, a size or count out of range or off its grid, an
odd number of diff pair units, a refused combination of keys, two cases of one cell name, a generator with no cases and
a file with no cases each stop the run with one line that names the file, the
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
