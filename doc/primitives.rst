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

Every size must lie on the 0.005 um grid. An unknown kind, a size under the
kit's least value, a size off the grid, a kit other than sky130A and a missing
Magic are refused before anything is written, and a failed Magic run leaves
nothing in the cache.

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
point. An inner box too small for its device with 0.3 um of clearance is
refused with the least size that fits.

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
``well``. With ``well`` set the pfet's n-well and ring become the port
``well`` instead of ``vdd``, so that a bootstrapped switch can drive the well
apart from the supply. A cell is named ``tgate_WIRING_nWN_pWP_lL``, with
``_well`` added for that option.
