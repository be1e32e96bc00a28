# arrangelib

arrangelib is a set of SKY130 analog layout primitives and, built only from them, a multivibrator voltage-to-frequency converter (VFC) with a bootstrapped sample-and-hold ahead of it. A sensor voltage of 0.6 to 1.8 V becomes a rail-to-rail square wave of a few MHz that a microcontroller timer counts.

Each primitive generator writes one GDS cell and a matching SPICE subcircuit from the same parameters. The subcircuit is written from the parameters, never extracted from the layout. Transistors are drawn by Magic's sky130 device generators, checked against the size asked, and cached per parameter set under build/devices. Placement, guard rings and wiring are drawn with gdstk.

## Status

| Part | State |
| --- | --- |
| guardring (p-tap in substrate, n-tap in n-well) | built, eight swept cases |
| tgate (transmission gate, inverter, NOR2, optional n-well port) | built, seventeen swept cases |
| mirror (ratioed, optional low-voltage cascode, own guard ring) | built, five swept cases |
| diffpair (common-centroid ABBA in one row or ABBA over BAAB, own guard ring) | built, five swept cases |
| caparray (cap_mim_m3_1 units on one met3 bottom plate, one or two top-plate groups, dummy ring, own guard ring) | built, four swept cases |
| resarray (res_xhigh_po units in series, tapped or in parallel, end dummies, own guard ring) | built, eight swept cases |
| ring check of the sensitive primitives | runs on every swept mirror, diff pair and array |
| values of the arrays by hand from the combined library's model cards, against a tt simulation at -40, 27 and 125 C | runs on every swept array |
| sizing of the VFC's operating point, after table 3.1 of the reference paper is reproduced from equation (2) | built, writes arrangelib/sizing/sized.toml |
| frequency measurement (edge count, FFT peak, slope, nonlinearity) and the transfer bench's post script | built, checked against synthetic waves and a behavioural oscillator |
| supply-current and start-up measurement and the post scripts of the supply and start-up benches | built, checked against synthetic records |
| schematic blocks bias, window, comparator, amplifier and vtoi, written from instance-and-net tables of primitive cells | built as schematics, each with a design bench held by the project's own rows at every corner; layouts not placed yet |
| operating-point bench over the blocks, its probes written from the tables | built |
| vfc, written from its table of those blocks and primitive cells, with its power-on preset | built as a schematic, with the transfer, supply and start-up benches and three planted faults, each judged on a project row at tt; layout not placed yet |
| sample_hold | not built |

What is not met or not built yet is listed in signoff/pending, which CI prints. The primitives are described in doc/primitives.rst, the operating point, the schematic blocks with their benches and figures, and the rules that the unbuilt blocks must meet in doc/design.rst, and the design review in doc/design_review.rst.

## Commands

After cloning, with the sign-off lock copied in (`make lock`):

| Command | What it does |
| --- | --- |
| `make signoff` | builds every layout and netlist from source, then runs `signoff run signoff/vfc.toml` |
| `make test` | builds every layout and block, runs the unit tests, the ring check and the values check, then the same sign-off |
| `make layout` | checks every case of tests/cases/primitives.toml, then builds them into build/gds and build/spice |
| `make blocks` | writes each block's subcircuit from its table in arrangelib/blocks into build/spice, and checks that the operating-point bench's probes are current |
| `make probes` | writes the operating-point bench's probes afresh from the block tables |
| `make ring` | runs the ring check on every swept cell whose generator carries its own guard ring |
| `make values` | compares each swept array's capacitance or resistance by hand with a tt ngspice run of its subcircuit at -40, 27 and 125 C |
| `make sizing` | reproduces table 3.1 of the reference paper from equation (2), then sizes R1, the integrating capacitor and Is1 and writes arrangelib/sizing/sized.toml |
| `make fixture REFERENCE=FILE` | extracts table 3.1 from FILE, the shared folder's plain-text copy of the reference paper, into tests/fixtures/table_3_1.csv; tests and CI read only the committed file |
| `make convergence` | runs the transfer bench's steps at ss_hot, tt and ff_cold under each solver setting against a fine reference, and prints each setting's errors and CPU seconds; not part of CI |
| `make lock` | copies the locked specification beside the project's files |

CI runs .ci/run, which installs what these commands use and calls `make test`.

## Sign-off

The project needs the machine's `signoff` command, which runs the kit's DRC, LVS and extraction and judges every row of the specification in signoff/vfc.limits.toml. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending; it is not a sign-off.

## Tools and kit

| Tool | Use |
| --- | --- |
| sky130A under $PDK_ROOT | the only process used |
| Magic 8.3 | device drawing, and extraction inside signoff |
| Netgen, KLayout | inside signoff |
| ngspice 45 | inside signoff, and for the values check and the measurement tests' behavioural oscillator, always with the kit's libs.tech/combined/sky130.lib.spice |
| Python 3.11 with gdstk, numpy and pytest | generators, sizing, frequency measurement and tests |
| GNU Make | the commands above |

Built files go to build/ and are never committed.
