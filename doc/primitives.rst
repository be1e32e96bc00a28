Primitives
==========

Every cell of the VFC is an instance of one of six generators. Each generator
takes a small set of parameters and writes one GDS cell and one SPICE
subcircuit from them. Transistors are drawn by Magic's sky130 device
generators without their own guard rings and are cached under
``build/devices`` by parameter set. The generators place them, draw their
rings and wire them with gdstk. Port labels are drawn in the top cell with
both the text and the pin purpose of their metal.

Two generators exist at this revision, the guard ring and the transmission
gate. The sizes that every CI run signs off are listed in
``tests/cases/primitives.toml``.

Generators are registered in one table, ``arrangelib.primitives.GENERATORS``.
Each entry gives the build function, the cell-name function, the type and
range of every parameter, and whether the primitive is sensitive. A sensitive
primitive carries its own closed guard ring, which the ring check reads from
that mark. Neither generator of this revision is sensitive. The mirror, diff
pair, capacitor array and resistor array will be.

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

Cases files
-----------

``python3 -m arrangelib.build CASES --out build`` builds every case of a TOML
file into ``build/gds`` and ``build/spice``. Each generator is an array of
tables, ``[[guardring]]`` or ``[[tgate]]``, one table a case. Every case is
checked against the generator's declared parameters before anything is
written. A missing key without a default, an unknown key, a value of the wrong
type (a boolean or a string for a size, a number for ``well``), a size that is
not finite or not positive, a size out of range or off its grid, a refused
combination of keys, two cases of one cell name, a generator with no cases and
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
