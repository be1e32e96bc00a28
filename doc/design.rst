Design
======

The VFC converts a sensor voltage of 0.6 to 1.8 V into a square wave whose
frequency a microcontroller timer counts. A bootstrapped sample-and-hold
ahead of it holds the sensor voltage during a conversion. The topology, the
operating point and the budgets follow the project plan, "arrangelib: SKY130
analog primitives and a multivibrator VFC", sections Design and Budgets, and
the frequency follows equation (2) of "A Low Power High Sensitivity CMOS
Multivibrator Based Voltage to Frequency Convertor", section II.A.

The VFC is assembled as a schematic, and the sample-and-hold is not built.
This page gives the operating point that the sizing script sets, the schematic
blocks that the VFC is assembled from and their design benches, the way
the benches measure frequency, and the rules that each block must meet where
the design reviews fixed a rule that the plan does not state. Each rule has a
row in ``signoff/pending`` until a passing bench or check covers it.

Operating point
---------------

``python3 -m arrangelib.sizing`` (``make sizing``) sizes the VFC's R1, its
integrating capacitor and Is1 from the targets in
``arrangelib/sizing/targets.toml`` and the kit's combined library cards, and
writes them to ``arrangelib/sizing/sized.toml``, which the schematic reads.
Before it sizes anything it computes equation (2) at the paper's own point
(10 uA, 10 kOhm, M = 2, 1 pF, VL = 0.22 V and VH = 0.4 V) for VI = 0.6 to
1.8 V and compares it with the theoretical column of table 3.1 of the paper,
extracted into ``tests/fixtures/table_3_1.csv`` by ``make fixture``
from the shared plain-text copy of the paper. The paper
cuts that column after two decimals (263.88 where the equation gives
263.888...), so both figures are cut to four significant figures before they
are compared. The script stops if any row differs.

R1 returns to the follower's node at VY instead of ground, so equation (2)
holds with Is1 replaced by Is1 - VY/R1. The sizing works in the equation's
form through that identity. It takes the plan's R1 of 400 kOhm as eight
0.69 um xhigh_po units and picks the drawable unit length nearest to it. It
then sets the capacitance on C so that the loop's K at tt is 2.6 MHz/V after
the comparator delay's share (0.12 of K, between 0.11 and 0.13), and
subtracts the comparators' gates and the node's own capacitance to leave the
MIM part. Is1 puts the line through the middle of the 1.1 to 4.2 MHz range.
The comparators' 44 fF is the feasibility run's figure and the node's 25 fF
is an estimate. The comparator bench and the extracted vfc will replace both,
and the sizing is then run again.

The point written at commit 3e3ab9e is as follows.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Value at tt, 27 C
   * - R1
     - 399.98 kOhm, eight 0.69 x 15.85 um xhigh_po units in series
   * - MIM part of C
     - 459.7 fF, two 10.57 x 10.57 um units in one row with no dummies
   * - C with the comparators' 44 fF and the node's 25 fF
     - 528.7 fF
   * - 2 M C (VH - VL)
     - 0.8459e-12 F.V, with M = 2 and VH - VL = 0.4 V
   * - Is1
     - 0.6721 uA, so that Is1 - VY/R1 = -0.4529 uA with VY = 0.45 V
   * - K
     - 2.601 MHz/V as the loop runs, 2.956 MHz/V by the equation
   * - F at VI = 0.6 and 1.8 V
     - 1.089 and 4.211 MHz

The worst case is taken over res and cap low, typical and high at -40, 27 and
125 C, with the greatest delay loss and 5 % of other error against the least
K, and the least loss and 5 % added for the greatest K. The comparators' and
the node's capacitance are moved with the MIM corner, which overstates their
spread and keeps both ends on the safe side. Two resistor models are judged.
The simulated one is what signoff runs, in which ngspice drops the xhigh_po
body's coefficient. The silicon one applies the card's body coefficient,
-1.47e-3 - 5e-7 Rs per K and 2.7e-6 per K2 about 25 C.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Model
     - Least K
     - Greatest K
   * - simulated
     - 1.676 MHz/V (res high, cap high, 125 C)
     - 4.042 MHz/V (res low, cap low, -40 C)
   * - silicon
     - 1.724 MHz/V (res high, cap high, -40 C)
     - 4.182 MHz/V (res low, cap low, 125 C)

Both fit the sensitivity row's 1.5 to 4.5 MHz/V with the node's 25 fF
estimate. The extracted primitive cells add more, and the VFC built from them
fails the row at ss_hot. I_F at VI = 0.6 V stays at
0.948 uA or more with res high, against the plan's least of 0.5 uA. The first
plan's point, 2 M C (VH - VL) = 0.96e-12 F.V sized for the equation's K, reads
1.479 MHz/V at ss_hot once the delay loss is entered, and 1.700 MHz/V without
it. A test of the sizing keeps that case failing.

Once the VFC ran, the sizing inputs took measured figures in place of the
feasibility run's, and the point was sized again with the same command. The
comparators' gates are the comparator bench's input capacitance at tt, 39.71 fF
each. The delay loss is the transfer bench's K on the VFC schematic against the
equation with the sized R1, the effective C and the window bench's width at
each corner. It includes the comparators' kick on the hold capacitors, which
widens the window a little. At commit cf18422 it was 0.113 at tt, 0.073 at
ss_hot and 0.151 at ff_cold, and the point in ``sized.toml`` at commit 196fd00
is as follows.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Value at tt, 27 C
   * - MIM part of C
     - 428.5 fF, two 10.2 x 10.2 um units in one row with no dummies
   * - C with the comparators' 79.4 fF and the node's 25 fF
     - 532.9 fF
   * - Is1
     - 0.6722 uA
   * - K
     - 2.601 MHz/V as the loop runs, 2.932 MHz/V by the equation
   * - least and greatest K, simulated model
     - 1.622 MHz/V (res high, cap high, 125 C) and 4.179 MHz/V (res low,
       cap low, -40 C)
   * - least and greatest K, silicon model
     - 1.668 and 4.324 MHz/V

Blocks
------

The VFC is assembled from five schematic blocks, each an instance-and-net
table in ``arrangelib/blocks``. Every instance of a table is a cell of one of
the primitive generators with its parameters, or another block. ``make
blocks`` (``python3 -m arrangelib.blocks``) builds each instance's cell and
writes the block's subcircuit to ``build/spice``. The layout of a later step is
placed from the same tables, so the two cannot drift apart. No kit device, no
ideal element and no ``m=`` appears in a block. A parameter may name an entry
of the sizing file, as R1 does, so that a change of the operating point reaches
the schematic without retyping.

The builder refuses a table whose instance leaves a port of its cell
unconnected or names one the cell lacks, a net that reaches a single pin, a
port that reaches no instance, and a cell's p-tap port on any net but vss,
since every p-tap ring lies in the one substrate. A pfet cell's vdd port
carries its n-well, sources and ring, and may go to any net. A device whose
source sits on neither rail is a diff pair cell with both halves joined.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Block
     - Function
     - Ports
   * - bias
     - PTAT core, start-up, bias-good, cascode gate voltages, the PTAT and
       CTAT lines of the window, and two 0.5 uA outputs
     - bias_amplifier, bias_follower, ncas, pcas, bias_good, ptat, ctat, vdd,
       vss
   * - window
     - VL flat over temperature, VH - VL of 0.4 V at 27 C rising with
       temperature
     - vl, vh, ptat, ctat, pcas, vdd, vss
   * - comparator
     - two-stage comparator, tail from three units of the I_F/M it is fed
     - inp, inn, out, bias, vdd, vss
   * - amplifier
     - A1, M7, the Miller capacitor and the bleed at X
     - vin, sense, x, gate, bias, pbias, ncas, pcas, vdd, vss
   * - vtoi
     - the amplifier block, R1, the flipped voltage follower with its
       replica, Is1 and the 1/M copy of I_F
     - vin, sense, x, y, gate, output, bias, ncas, pcas, vdd, vss

In the VFC, ``sense`` joins ``x`` at R1's end. The amplifier bench breaks the
loop there. The V-to-I stage takes Is1 from A1's pfet line, so the bias
block's ``bias_follower`` output runs the VFC's preset instead (section VFC).
The operating-point bench stands it on a diode voltage. The 1/M copy has no
cascode, because the charging mirror's pfet diode that takes it sits 1.0 to
1.2 V under the supply and leaves too little room for one.

Bias
~~~~

The core is a cascoded beta multiplier. A diode of two nfet units of 4/3 um
and a device of sixteen such units share one gate, and the larger one's source
sits on a 139.7 kOhm xhigh_po resistor (two 0.35 x 9.5 um units), so that the
core current is the pair's delta-Vgs over that resistor, a PTAT current. The
larger device is a diff pair cell with both halves joined, which keeps both
halves of the 1:8 ratio in nfets. Both sides are cascoded, the nfets on ncas
and the pfet mirror of 3/3 um units on pcas. The core's cascode is four joined 4/3 um units. Without the cascodes the drain of
the larger device moved the core by 7 %/V of supply.

A CTAT line carries a pfet's Vsg over 5.27 MOhm of xhigh_po (eight 0.35 x
90 um units), taken as the difference of a PTAT sink and the diode's share of it. A self-biased Vgs/R loop
does not fit under 1.62 V with the pfet's threshold of 1.0 to 1.2 V. ncas is
the Vgs of a 0.5/8 um nfet on 0.25 uA of PTAT current, about 0.735 V at tt.
pcas is the Vsg of four 0.5/7 um pfet units on four times the CTAT current,
about VDD - 1.23 V at tt. Four units bring the line back from the start-up
pull against about 3.3 pF of cascode gates. In power-up runs of the VFC at tt
and VI = 0.6 V, pcas was 4 mV under its settled value 0.7 us after the ramp,
where one unit on one CTAT current left it 185 mV under. The current that sets pcas comes from a copy of the CTAT line that is
not cascoded, 1/1.5 um units with their gates on ``ctat``, and so does the
current that drives ready. With those copies on the cascoded CTAT mirror, the
stronger diode lifted pcas past its settled value as the start-up pull let go,
starved its own sink and held the bias block at ff_cold for 4.9 us. The short
units keep the CTAT line's gate load small. They carry a little more current
than 6/3 um units would, so pcas sits 28 mV lower at tt, 3 mV lower at ss_hot
and 48 mV lower at ff_cold than with the one-unit diode. The cascodes of the
pfet mirror that splits off the CTAT current take a second level,
``pcas_core``, one resistor unit's drop of the CTAT current below pcas, because
that mirror's diode runs at the CTAT line's full Vsg. Four units in parallel
keep that drop at four times the current. The core and CTAT pfets stay on pcas,
so that their lower devices sit at the Vds of the window's feeds that copy
them.

A 0.5/3 um nfet pulls the PTAT line, pcas and the ready node down while the
start-up sense node is high. A 0.5/20 um pfet holds that node high, and a copy
of the core current pulls it low once the core runs. The start-up device then
carries at most 0.03 nA. Bias-good is the NOR of the sense node and the
inverse of ready, where ready means that a copy of the CTAT line outweighs a
small copy of the core. A 3 x 3 um MIM unit holds ready low during the supply
ramp. The two outputs are PTAT and source 0.5 uA at tt into each consumer's
own diode.

The block draws about 2.9 uA at tt, against 3 uA in the budget, and about
3.7 uA at 125 C, with the one-unit pcas diode. The four-unit diode and the
copy add 0.80 uA at tt and 0.49 uA at ss_hot, in transient runs of the bias
block alone with its outputs held at 0.6 V, 8 us long, on the table before and
after the change.

Window
~~~~~~

One tapped xhigh_po array of 23 units of 0.35 x 10.08 um runs from VH through
VL, at the twelfth tap, to vss. Cascoded pfet feeds on pcas drive it, two 3/3 um PTAT
units and one 6/3 um CTAT unit into VH, and three more CTAT units into VL. The width
is then the string current above VL times the upper part of the string, and VL
is the whole current times the lower part. Both currents are voltages over
xhigh_po resistors, so the sheet resistance and its temperature coefficient
cancel in both thresholds, and the CTAT share holds VL flat while the width
rises. The outputs drive only gates. The window draws 1.08 uA at tt, against
1 uA in the budget.

Comparator
~~~~~~~~~~

An nfet pair of eight 3/0.35 um units a side in the ABBA over BAAB pattern
(8.4 um2 a side) works into a pfet mirror load of three 0.42/1 um units a side, whose higher
threshold at the least width keeps them out of triode at ss, 125 C and full
scale.
An nfet follower of 1.2/0.35 um drives the load's gates from the diode side, so that the
pair's drains stay about 0.3 V under vdd. A plain pfet diode needs 0.90 V of
Vsg at tt and 1.06 V at ss, -40 C, and would cost the pair its gain between
1.1 and 1.4 V of common mode at 1.62 V. A matched follower shifts the first
stage's output to a two-unit pfet against a one-unit sink, and two inverters
square the output. The second stage's pfet units match the load's. The tail mirror uses 8/4 um units with ratios 1, 3, 1, 1
and 1 for the diode, the tail, the two followers and the second stage. The
long units are chosen because channel-length modulation, not the saturation
voltage, sets the floor: at ss, -40 C the current of a 6/2 unit falls 5 % at
0.156 V of Vds, and of an 8/4 unit at 0.12 V.

Each comparator draws 6 I_F/M from vdd, about 12 uA at VI = 1.8 V.

A1 and the V-to-I stage
~~~~~~~~~~~~~~~~~~~~~~~

A1 is an nfet-input folded cascode in weak inversion. Its pair has eight 10/1
um units a side with 0.75 uA in the tail, twice the plan's 40/1, which gives
the tail sink 20 to 25 mV more headroom at VI = 0.6 V when cold. Two pfet
sources of 0.69 uA, 2.5/2 um units, fold the pair's currents into pfet cascodes on pcas and a
cascoded nfet mirror load of 4/4 um units on ncas. The bias input of 0.5 uA enters a diode of
two 2/2 um units, whose copies give the tail, the pfet line (brought out as
``pbias``) and the 1 uA bleed at X. M7 is four 5/0.5 um pfet units. The Miller
capacitor, two 11 x 11 um MIM units (0.497 pF) from M7's gate to X with the
bottom plate on X, has a 0.69 x 16 um xhigh_po resistor of about 50 kOhm in
series, which moves M7's right-half-plane zero into the left half plane.

The V-to-I stage adds R1 (eight 0.69 x 15.85 um units, from the sizing file)
from X to Y and the flipped voltage follower. Its input device, a joined 16/1
um pair, has its source on Y and its drain on Q. Q is fed by Is1, a cascoded
pfet source of four 2.5/2 um units from ``pbias``. The sink and the
1/M copy are one mirror cell with ratios 2 and 1 of 2/8 um units and the gate
on Q, so the sink carries I_F at Y and the copy sinks I_F/M at ``output``. A
64/1 um nfet cascode on the copy, gated by the follower's gate, keeps the
copy's drain within tens of mV of Y. Without it the copy ratio fell by 2.2 %
over VI at ss_hot. The follower's gate comes from a replica, a copy of the
input device on a diode of eight 4/1 um units at Is1, which puts VY at 0.474 V
at tt.

Design benches
~~~~~~~~~~~~~~

Each block has a bench under ``benches``, listed as a ``[[bench]]`` in
``signoff/vfc.toml`` with the block as a cell whose layout is still empty.
The project's own ``[[spec]]`` rows hold their figures at every corner of the
lock. Until the blocks have layouts, signoff judges each row on the schematic
(the ``ROW/schematic`` item), and the row itself stands in
``signoff/pending``. Each deck names the kit's combined library by its path
under ``PDK_ROOT``, and signoff puts the corner's models in its place, so the
decks are run through ``signoff sim`` or ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Bench
     - What it does
   * - comparator
     - Two comparators at the tails that VI = 0.6 and 1.8 V give. A DC sweep
       with the inputs 10 mV apart gives the floor, the lowest common mode
       at which the tail stays within 5 % of its mid-range value. Low-frequency
       gain against common mode gives the ceiling, where the gain has halved.
       Ramps of (I_F/M)/C through each threshold give the delays, as a
       fraction of the half period C (VH - VL)/(I_F/M). The margins subtract
       VL less the overshoot from the floor, and the ceiling from VH plus the
       overshoot. The window is a stand-in of VL = 0.87 V and a width of
       0.4 (1 + 1.2e-3 (T - 27)) V, which the window bench's VL of 0.864 to
       0.874 V matches. Rows at 1.62, 1.8 and 1.98 V.
   * - amplifier
     - vtoi with an ideal 0.5 uA bias, ncas of 0.9 V and pcas of VDD - 1.35 V,
       the loop broken at ``sense`` by a 1 GH inductor with a 1 F injection
       capacitor. Loop gain, unity-gain frequency and phase margin at VI =
       0.6 and 1.2 V and 100 mV under the top step, since at VI = VDD M7 is
       fully on and the loop saturates by design. X - VI, Y and the output
       current at 0.6, 1.2 and 1.8 V.
   * - window
     - The bias and window blocks powered up by a 1 us ramp. VL, VH and the
       width at the corner's temperature, VL's drift and the width's slope
       from runs at -40, 27 and 125 C, the change of VH and of the width
       over 1.62 to 1.98 V, and the cascoded feeds' margin at 1.62 V.
   * - bias
     - The bias and window blocks powered up by ramps of 1 us and 100 us. The
       time from the end of the fast ramp to bias-good, the supply at which
       bias-good rises on the slow ramp, every output current against
       0.5 uA x T/300 K, and the start-up device's current once the core runs.
   * - operating_point
     - bias, window, vtoi and two comparators together, each comparator with
       its inputs joined at its threshold and fed a copy of the 1/M output.
       ``|Vds| - |Vdsat|`` of every device at VI = 0.6 and 1.8 V, printed
       for each device in the log, and the least of those not meant to be in
       triode as the figure.

The operating-point bench's probes are written from the block tables by
``python3 -m arrangelib.blocks.headroom`` (``make probes``), and ``make
blocks`` fails when the committed probes differ from the tables. A dummy is
left out. An instance marked ``triode`` in its table, or a device whose
branch drives a net that the table's ``triode`` entry names, is printed but
not held at the points listed. Those are M7 and the A1 branch that drives
its gate at VI = 1.8 V, and at both points the comparators' second stages and
inverters and the bias block's start-up sense, ready detector and bias-good
logic. Each point powers the blocks up from 0 V and reads the devices at the
end of the run, because a plain operating point can land where the xhigh_po
body expression overflows. At tt, at commit b9e7adf, the last point of that run
gave the same least headroom as an operating point, 7.9499 mV.

Figures at the lock corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below are from ``signoff run signoff/vfc.toml --only spec`` at
commit 5e9999e, on the schematics, except the comparator bench's. Its ramps
follow the sized point, which was sized again twice since, and its figures
are from ``signoff sim signoff/vfc.toml comparator --corner
tt,ss_hot,ff_cold --schematic`` at commit 196fd00. The comparator rows run at 1.62, 1.8 and
1.98 V, the others at the corner's supply. Delay fractions are of the half
period. ``bias_settle`` is a stretch row, printed and not held.

.. list-table:: comparator bench
   :header-rows: 1

   * - Row
     - tt, 1.62
     - tt, 1.8
     - tt, 1.98
     - ss_hot, 1.62
     - ss_hot, 1.8
     - ss_hot, 1.98
     - ff_cold, 1.62
     - ff_cold, 1.8
     - ff_cold, 1.98
   * - comparator_floor_margin (mV)
     - 124
     - 127.6
     - 131.4
     - 154.1
     - 159.4
     - 163.2
     - 105.3
     - 108.7
     - 112
   * - comparator_ceiling_margin (mV)
     - 315.2
     - 497
     - 677.8
     - 264.5
     - 446.3
     - 627.3
     - 349.1
     - 531.3
     - 712.1
   * - comparator_delay_high_slow (fraction)
     - 0.06633
     - 0.06372
     - 0.06143
     - 0.06228
     - 0.0592
     - 0.0571
     - 0.06819
     - 0.06563
     - 0.06353
   * - comparator_delay_high_fast (fraction)
     - 0.08707
     - 0.0826
     - 0.08057
     - 0.08609
     - 0.08206
     - 0.07983
     - 0.08975
     - 0.08382
     - 0.0818
   * - comparator_delay_low_slow (fraction)
     - 0.06922
     - 0.06631
     - 0.06372
     - 0.06437
     - 0.06129
     - 0.05917
     - 0.07128
     - 0.06869
     - 0.06612
   * - comparator_delay_low_fast (fraction)
     - 0.09061
     - 0.08658
     - 0.0826
     - 0.0897
     - 0.08418
     - 0.08205
     - 0.09183
     - 0.0878
     - 0.08383
   * - comparator_input_capacitance (fF)
     - 
     - 39.73
     - 
     - 
     - 38.28
     - 
     - 
     - 41.26
     - 

.. list-table:: amplifier bench
   :header-rows: 1

   * - Row
     - tt
     - ss_hot
     - ff_cold
   * - amplifier_loop_gain (dB)
     - 107.2
     - 94.42
     - 107.9
   * - amplifier_unity_gain (MHz)
     - 2.418
     - 1.714
     - 3.261
   * - amplifier_phase_margin (degrees)
     - 56.57
     - 60.31
     - 50.45
   * - amplifier_offset (mV)
     - 2.312
     - 2.439
     - 2.252
   * - amplifier_offset_change (mV)
     - 2.325
     - 2.471
     - 2.259
   * - amplifier_m7_drop (mV)
     - 2.312
     - 2.439
     - 2.252
   * - amplifier_follower_change (mV)
     - 1.292
     - 1.297
     - 1.363
   * - amplifier_current_nonlinearity (% of span)
     - 0.08472
     - 0.07711
     - 0.07846


.. list-table:: window bench
   :header-rows: 1

   * - Row
     - tt
     - ss_hot
     - ff_cold
   * - window_vl (V)
     - 0.8679
     - 0.8591
     - 0.8767
   * - window_vl_room (V)
     - 0.868
     - 0.8677
     - 0.8698
   * - window_vh (V)
     - 1.274
     - 1.313
     - 1.253
   * - window_width (V)
     - 0.4057
     - 0.454
     - 0.3764
   * - window_width_error (%)
     - 1.419
     - 1.561
     - 2.328
   * - window_vl_drift (mV)
     - 8.458
     - 9.551
     - 7.051
   * - window_width_slope (1/K)
     - 0.001205
     - 0.001192
     - 0.00122
   * - window_vh_line (%/V)
     - 0.102
     - 0.1046
     - 0.1307
   * - window_width_line (%/V)
     - 0.1236
     - 0.1593
     - 0.155
   * - window_cascode (mV)
     - 128.7
     - 46.86
     - 172.7


.. list-table:: bias bench
   :header-rows: 1

   * - Row
     - tt
     - ss_hot
     - ff_cold
   * - bias_good_fast (us)
     - 0.1472
     - 0.1596
     - 0.501
   * - bias_good_slow (V)
     - 1.099
     - 0.9506
     - 1.224
   * - bias_settle (us)
     - 1.204
     - 1.406
     - 1.828
   * - bias_current (%)
     - 1.438
     - -13.5
     - 24.84
   * - bias_startup_off (nA)
     - 0.0001398
     - 0.01246
     - 9.645e-07


.. list-table:: operating_point bench
   :header-rows: 1

   * - Row
     - tt
     - ss_hot
     - ff_cold
   * - operating_point_headroom (mV)
     - 70.54
     - 56.84
     - 54.8



Crossings and supplies
~~~~~~~~~~~~~~~~~~~~~~

The crossings were run once by hand at commit 5e9999e, outside CI, with
``signoff sim --schematic`` and ``--at``: ss at -40 C with the high passives
(``--corner ss_hot --at temp=-40``), ff at 125 C with the low passives
(``--corner ff_cold --at temp=125``), and the lock corners at 1.62 and 1.98 V
(``--at vdd=1.62,1.98``). signoff sim takes one ``--at``, so the ff, 125 C
crossing ran at 1.8 V except in the comparator bench, whose rows sweep the
supply themselves.

.. list-table:: each bench's worst figure at the crossings
   :header-rows: 1
   :widths: 34 33 33

   * - Figure
     - ss, -40 C
     - ff, 125 C
   * - comparator floor margin
     - 71.2 mV at 1.8 V, 67.2 mV at 1.62 V (missed)
     - 196.9 mV at 1.62 V
   * - comparator ceiling margin
     - 346.9 mV at 1.62 V
     - 268.1 mV at 1.62 V
   * - comparator delay fraction, fast ramp
     - 0.0999 at VL and 0.0960 at VH at 1.62 V, 0.0936 at VL at 1.8 V
       (missed)
     - 0.0801 at 1.62 V
   * - comparator input
     - 40.4 fF
     - 39.1 fF
   * - A1 loop gain, unity gain, phase margin
     - the operating point at VI = 1.2 V lands on a false state with Y at
       -0.65 V (missed)
     - 86.7 dB, 1.87 MHz, 55.7 degrees
   * - VL, VH, width
     - 0.877, 1.251, 0.3744 V
     - 0.866, 1.324, 0.4584 V
   * - width error, VH line, width line
     - +1.78 %, 0.15 %/V, 0.17 %/V
     - +2.55 %, 0.14 %/V, 0.23 %/V
   * - window feeds' cascode margin at 1.62 V
     - 198 mV
     - 33 mV
   * - bias-good after a 1 us ramp
     - 0.77 us (missed)
     - 0.08 us
   * - supply at which bias-good rises on a 100 us ramp
     - 1.23 V (missed)
     - 0.90 V (missed)
   * - output current against 0.5 uA x T/300 K
     - -9.1 %
     - +18.4 %
   * - least headroom of the operating-point bench
     - 40.7 mV (missed)
     - 35.6 mV (missed)

At 1.62 and 1.98 V at the lock corners the window bench holds every row.
Bias-good comes 0.91 to 0.95 us after the ramp at 1.62 V and within 0.07 us at
1.98 V. The amplifier bench's operating point lands on false states, with
nodes below ground, at tt at 1.62 and 1.98 V and at ff_cold at 1.62 V, and
small changes to the tables move which points fail, so its DC method is not
robust. The lock corners at 1.8 V pass. The operating-point bench holds
58 to 72 mV at 1.98 V at tt and ff_cold and 29 mV at ss_hot. At 1.62 V it
still applies VI = 1.8 V, above the supply, so its VI = 1.8 V figures there
mean nothing, and at VI = 0.6 V it holds 47 to 68 mV.


Hand checks
~~~~~~~~~~~

Each bench has one figure worked by hand at tt, 27 C.

.. list-table::
   :header-rows: 1
   :widths: 22 56 22

   * - Figure
     - Hand calculation
     - Simulated
   * - bias core current
     - n Ut ln 8 / R = 1.3 x 25.85 mV x 2.079 / 139.7 kOhm = 69.9 mV /
       139.7 kOhm = 0.501 uA
     - 69.77 mV, 0.4994 uA
   * - window width
     - half the core's delta-Vgs times R_w / R_core plus a pfet Vsg of
       1.0765 V times R_w / R_c, with R_w = 876.1 kOhm and R_c = 5.19 MOhm:
       0.2188 + 0.1817 = 0.4005 V; the slope 0.73 mV/K of the PTAT part less
       0.27 mV/K of the Vsg part, 1.15e-3/K
     - 0.4004 V, 1.24e-3/K
   * - comparator delay, rising through VH on the 0.99 mV/ns ramp
     - the first stage's output slews 0.278 V on a current that grows as
       gm S t, with gm 19.9 uA/V and about 14 fF on the node:
       sqrt(2 x 14 fF x 0.278 V / (19.9 uA/V x 0.99 mV/ns)) = 20 ns, and the
       follower moves 12 fF by 0.278 V on 0.524 uA, about 6 ns, partly
       overlapping, so about 25 ns
     - 25.5 ns
   * - A1 unity-gain frequency at VI = 1.2 V
     - gm1 / (2 pi Cc) with gm1 = 0.375 uA / (1.4 x 25.85 mV) = 10.4 uA/V
       and Cc = 0.497 pF: 3.32 MHz
     - 3.17 MHz, at commit 76464d2

The node capacitances of the delay check are estimates from the devices'
geometry, not read from the model. The delay check was run at commit
e8cfa74, the window's at 1b29fbc and the unity-gain check at 76464d2, each
before the headroom changes of 6be2e14 to ec74a56 widened A1's load and pfet
units, the comparator's loads and followers and the window's CTAT feed. Those
changes moved the unity-gain frequency at tt from 2.55 to 2.42 MHz at VI =
0.6 V, the delay fractions by up to 0.005, and the width by up to 1.6 %.

Open points
~~~~~~~~~~~

What the blocks miss is listed in ``signoff/pending``. Bias-good comes
0.501 us after a 1 us ramp at ff_cold, 1 ns past the start-up budget, and on a
100 us ramp it rises at about 1 V of supply, since it watches the core and not
the supply. At the crossing ss, -40 C the comparator's floor margin and the
operating-point headroom miss. The comparator's input capacitance is 38 to
41 fF against the 22 fF that the sizing assumed, and the sizing is run again
when the VFC is assembled. No bias line meets the 0.3 us start-up line of the
budget, which the preset's speed-up is to serve. The mismatch of the reference
and the comparators is estimated by hand only. Several rows pass by little at
ff_cold: the lower comparator's fast delay (0.0918 against 0.093 at 1.62 V),
the output current (24.8 % against 25 %) and the floor margin at 1.62 V
(105 mV).

VFC
---

The VFC is the table ``arrangelib/blocks/vfc.toml``, written like the blocks
and from the same builder. Its instances are the bias, window and vtoi blocks,
two comparator blocks, and primitive cells for the rest. No kit device and no
ideal element is inside it. The 50 fF load on ``fout`` is part of each bench.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.8 V and ground
   * - vin
     - input
     - VI, 0.6 to 1.8 V, a gate input of A1
   * - fout
     - output
     - square wave, low while C charges, drives 50 fF in every bench

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Function
     - Instances
     - Cells
   * - V-to-I and 1/M copy
     - vtoi
     - the vtoi block, whose output sinks I_F/M
   * - charging and discharging mirrors
     - charge_mirror, discharge_mirror
     - a pfet mirror of five 4/1 um units, whose diode takes I_F/M and whose
       copies feed the charging source, the discharging sink's reference and
       each comparator's tail reference; an nfet mirror of two cascoded
       3/3 um units
   * - integrator
     - integrator, charge_switch, discharge_switch
     - the sized MIM array with its top plate on C, and two 0.42/0.15 um
       transmission gates
   * - window and its hold capacitors
     - window, low_hold, high_hold, window_short
     - the window block, an 8 x 8 um MIM unit of about 0.13 pF from each of
       VL and VH to vss, and a 0.42/0.15 um transmission gate that ties VH to
       VL until bias-good
   * - comparators
     - lower, upper
     - the comparator block twice; lower's output is high while C is under
       VL, upper's while C is over VH
   * - latch and drives
     - set_gate, set_inverter, latch_q, latch_q_off, charge_drive,
       charge_drive_off, discharge_drive, discharge_drive_off, output_driver
     - NOR2 and inverter wirings of the tgate generator
   * - preset
     - timer_reset, timer_hold_inverter, timer_capacitor,
       preset_off_inverter, preset_inverter, preset_sharp_inverter,
       preset_switch
     - the timer and the gate that holds C at VL
   * - A1's boost
     - boost_sink, boost_source, boost_switch, boost_timer_reset,
       boost_timer_capacitor, boost_off_inverter, boost_inverter
     - the bias block's second output mirrored into a pfet line whose
       three-unit copy is switched into A1's bias diode, and the boost's
       own timer

The V-to-I stage sinks I_F/M from the charging mirror's diode. The charging
source and the discharging sink reach C through their transmission gates, and
the NOR latch closes one of them at a time. C rises until the upper comparator
resets the latch and falls until the lower one sets it, so each half period is
C (VH - VL) over I_F/M plus the comparators' delay. ``fout`` is the latch's
inverted output, low while C charges.

The hold capacitors are there because each comparator's input pair kicks its
threshold as C approaches it. The window's string sits about 1.3 MOhm under VH,
and without them VL and VH moved by 25 to 45 mV in every period, the window
widened with frequency, and the nonlinearity at tt was 2.8 % (a run of the
transfer bench's stimulus at commit 1e5e1b9 without the two instances). The
holds are a trade between that kick and start-up. Two 15.5 x 15.5 um units
(about 1 pF) on each threshold gave a nonlinearity of 0.47 % at ss_hot, but the
string took about 1.3 us to charge them, and the start-up row read 7.44 us at
ss_hot. With one 11 x 11 um unit (about 0.25 pF) the same transfer bench, at
its fixed 1 ns step of the time, read 0.51 % at ss_hot and K 2.4 % lower, since
the kick widens the window a little more. The table now has one 8 x 8 um unit
(about 0.13 pF), which the start-up needs (see Start-up). The figures of the
table as it stands are under Figures below.

The probes ``y`` and ``gate`` are ports of the vtoi block that nothing else
joins. The table lists them under ``probes``, which the builder accepts for a
port of an inner block on its one pin, so that the start-up bench can read the
follower's node and M7's gate.

Power-on preset
~~~~~~~~~~~~~~~

While bias-good is low, the timer's transmission gate holds the timer node at
vdd. When bias-good rises, a 0.5 uA copy of the bias block's second output
discharges the 0.26 pF timer capacitor, two 8 x 8 um units, and the preset ends
when the node falls through the input of a long inverter. In power-up runs at
VI = 0.6 V it ended 0.22, 0.23 and 0.18 us after bias-good at tt, ss_hot and
ff_cold, sooner than the capacitor and 0.5 uA alone give, because the PTAT
line, and with it the timer's current, is still high from the core's start-up.
A second timer of the same kind, on one 8 x 8 um unit, ends A1's boost before
the release. While the preset is on, the following hold.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - State during the preset
   * - charge and discharge gates
     - both open, since each drive is a NOR of the latch and the preset
   * - preset gate
     - closed, holding C at VL
   * - latch
     - set to charge, through the set input that the lower comparator also
       drives
   * - A1
     - until the boost timer runs out, three more 0.5 uA units into its bias
       diode, so that its tail, folding and bleed currents run at four times
       their values (review finding 17); at its running currents for the rest
   * - window
     - VH tied to VL until bias-good, so that the PTAT surge of the core's
       start-up goes into VL and C, which need that charge, and not into VH
       alone
   * - fout
     - low

At release the preset gate opens as soon as the preset falls, and the charge
gate closes one gate delay later, because its drive takes the preset through
one more gate. The first half period then starts from VL, and the first rising
edge of ``fout`` ends it. The preset gate's pfet takes the preset through a short
inverter of its own, not through the timer's long inverter, so that both
halves open within a few ns, and the gate is 0.84/0.15 um, twice the width of
the switching gates, so that C follows VL closely through it. Its pfet
therefore opens one gate delay after the preset falls, about when the charge
gate closes, and both may conduct for a fraction of a nanosecond. I_F/M, a
few microamps, moves well under 1 fC into VL in that time. Finding 16 is
about a charge gate closed through the whole preset, which lifted the window. VL is still falling at the release, and with the
long inverter's slow edge on the pfet, the start-up bench read C 23.9 and
31.3 mV above VL at the release at tt and ff_cold, against the 10 mV of the
row startup_release_capacitor (``signoff run signoff/vfc.toml --only spec``
on a copy of this table without the short inverter). With the short
inverter and a 0.42/0.15 um gate, the same run read 10.1 mV at ff_cold.

The boost differs from the plan, which raises A1's currents about eight times
until the release. At eight times up to the release, A1 was still recovering
from the step in its currents when C was let go. At tt and VI = 0.8 V, X stood
at 1.37 V, 0.57 V above VI, just after the release, the first three periods
ran 82, 68 and 11 % short of the settled one, and the fourth, the first that
the transfer bench measures, ran 0.9 % long. With four times, ended by its own
timer 0.57 us before the release, the first period runs 0.58 % long and the
second 0.03 %. Both runs started from the transfer bench's operating point,
on the table at commit 9105770 and on this table. The boost also scales the bleed
at X, which the plan does not ask for, because the bleed is a copy of the same
bias diode.

Start-up
~~~~~~~~

The start-up row holds on the schematic at the three corners after a 1 us ramp
from a discharged state, with the figures under Figures below, but not in the
way the plan describes. It fails when the supply returns after a short
power-down, and after a 100 ns ramp. The preset lets C
go 0.29 to 0.71 us after the ramp, before the window has settled, and the
first full period after the release runs long, by 23, 7 and 36 % at tt, ss_hot
and ff_cold and VI = 0.6 V in power-up runs of the kept table. The next one
starts within the row's 2 us and is within 1 % of the settled period, and the
row takes its start, 1.67 to 1.77 us after the ramp at VI = 0.6 V in the run of Figures. The row's margin is therefore the
distance from that edge to 2 us. The edge lies about one and a half periods
after the release, so each per cent added to the period at VI = 0.6 V moves it
out by about 13 ns.

Three changes of this table made that possible.

- pcas settles within a few mV by 0.7 us after the ramp (see Bias and
  reference), so the lines no longer set the pace.
- The window's pace is now set by the core's start-up. The start-up device
  pulls the PTAT line about 450 mV low for about 0.1 us, and the PTAT feed
  charges VH to about 0.5 V over its settled value, from which the string
  brings it back with a time constant of 0.3 to 0.5 us. Tying VH to VL until
  bias-good puts that charge on VL and C, which need it.
- Both halves of the preset gate open within a few ns, so that C leaves the
  preset at VL although VL is still falling.

A release after the window had settled to 0.5 % would put the first rising edge
past 2 us. Releases earlier than this one did worse at tt, because the
periods that started 1.2 to 1.5 us after the ramp were then still 1.2 to
3.6 % long. The changes tried on the way are in the third table below.

The rest of this section is the study that led here, on the tables before
this change. Two parts of the VFC were slow, the bias block's pfet cascode
line, pcas, and the window itself.

The core's start-up device pulls pcas to about 0.2 V while the core starts,
and pcas then climbs back through the Vsg of a 0.5/7 um diode that carries
only the CTAT current, against 48 cascode gates of 398.5 um2 in all. It comes
back with a time constant of 0.5 to 0.6 us. In the start-up bench at tt and
VI = 0.6 V on the table of commit cf18422, pcas sat 223, 98 and 36 mV low at
0.6, 1.0 and 1.5 us after the ramp, and VH 234, 101 and 33 mV high.

The window is a current-fed string of about 1.5 MOhm, 0.80 MOhm under VL and
0.74 MOhm from VL to VH, with a 0.25 pF hold on each threshold and, while the
preset is on, C on VL as well. Its slow mode is about 1.1 us during the preset
and about 0.7 us after it. A power-up run at tt and VI = 0.6 V on a copy of
the netlist at commit 072243d, with the window's ptat, ctat and pcas inputs
driven by ideal sources at their settled values, shows the window alone: VH -
VL was 20.6, 10.3 and 3.2 % under its settled value 1.0, 1.5 and 2.0 us after
the ramp. The window by itself therefore misses the row at tt, and the plan's
budget, in which the bias and reference settle within 0.5 us of the ramp,
does not hold for a 1 uA window carrying these capacitors.

In the same kind of run, a window at twice its current, with its feeds doubled
and its string repeated, and with 8 x 8 um holds, settles within the first
period after the release: t_steady is 1.00 us at tt, and the settled frequency
0.6 % under that of the table as it stands. With the bias lines real, that
window reads 2.05 us, because the lines are then the slow part. At the settled
point F moves by 0.53 % for 20 mV on the window's pcas input and by 1.3 % for
2 mV on its ctat input, so the CTAT line has to settle to about 1 mV. Its tail
follows pcas through the cascodes. On that window, ctat was 8.1, 4.8 and 2.5 mV
high while pcas was 198, 159 and 98 mV low, 0.8, 1.0 and 1.25 us after the
ramp. pcas climbs from the start-up pull at about 0.5 V/us, the rate at which
its diode charges the line.

Each change below was run with the start-up bench, and with the bias, window
and operating-point benches where it touched the bias block. The first two
are in the table. The others were run on copies of the table and not kept.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Change
     - Result
   * - hold capacitors from about 1 pF to about 0.25 pF on each threshold
     - t_steady at ss_hot from 7.44 to 2.69 us
   * - A1's boost from eight times to the release to four times, ended
       0.57 us before it
     - t_steady 2.11, 2.34 and 1.94 us at tt, ss_hot and ff_cold, with a
       fixed 1 ns step
   * - hold capacitors of about 0.13 pF
     - t_steady at tt 2.12 against 2.11 us; VH overshoots further while the
       bias starts
   * - start-up pull on pcas through a 0.5/12 um device, so that it dips less
     - the core overshoots, and VL and VH reach 1.6 and 1.77 V at ss_hot
       and VI = 0.6 V
   * - pcas at four times the CTAT current, from a four-unit copy
     - bias-good 1.27, 0.95 and 4.24 us after the ramp at tt, ss_hot and
       ff_cold, against 0.5 us, because the larger copy loads the CTAT line
   * - a 0.25 uA PTAT share added to the pcas diode's current, with two, three
       or four diode units
     - the bias settles within 1 % 0.63 to 0.85 us after the ramp, against
       1.20 to 1.83 us, and bias-good comes 0.13 to 0.17 us after it; but
       window_cascode reads -66, -12 and +27 mV at ss_hot, and with four
       units operating_point_headroom reads 23.2 mV at ff_cold, in the
       window's CTAT feed, against 50 mV

The PTAT share is the only change that brought pcas near the budget's start-up
line, and it moves pcas with temperature the wrong way for both of the
window's margins, which is why pcas hangs on the CTAT current.

A second set of changes was run on copies of the table at commit 072243d and
not kept. Each is a power-up run of the start-up bench's stimulus at VI =
0.6 V, a 1 us ramp from 0 V and a fixed 1 ns step, 6 to 7 us long. Its t_steady
is taken against the mean of the run's last three periods, not against the
transfer bench's frequency as the row takes it, so the table as it stands reads
2.04, 2.07 and 1.88 us at tt, ss_hot and ff_cold here. At tt the period that
starts 2.04 us after the ramp is 0.67 % longer than the run's last ones, and
more than 1 % off the transfer bench's frequency, which is why the row reads
2.91 us there.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Change
     - Result
   * - a second pcas diode of four 0.5/7 um units and a sink of four times a
       CTAT copy, both switched onto pcas while the preset is on
     - t_steady 2.92, 3.03 and 1.85 us at tt, ss_hot and ff_cold. pcas is
       56 mV low at the release at tt instead of 222 mV, but the sink copies the
       CTAT line's dip during the core's start-up, the feeds run higher, and
       VL is 152 mV high 0.75 us after the ramp instead of 59 mV
   * - the same with twelve units
     - t_steady 2.91 us at tt and 2.73 us at ff_cold; at ss_hot the sink's copy
       of the CTAT dip pulls pcas 571 mV low, and no steady period starts
       within the 7 us run
   * - the window at twice its current, feeds doubled and the string repeated
     - t_steady 2.04 us at tt, the only corner run; the window is faster but the added cascode gates
       leave pcas 55 mV low 1.5 us after the ramp, against 36 mV
   * - the window at three times its current
     - bias-good comes late, the preset releases 1.30 us after the ramp, and
       no steady period starts within the 6 us run at tt
   * - the window at twice its current with the four-unit pcas diode
     - t_steady 1.94 us at tt, the only corner run
   * - one 0.25 pF hold between VH and VL instead of one on each to vss
     - t_steady 2.15 us at tt, the only corner run, and the settled frequency
       5.5 % lower, because the kick now meets only the gates on each threshold;
       1.98 us with the four-unit pcas diode
   * - holds of 8 x 8 and 6 x 6 um with the four-unit pcas diode
     - t_steady 2.02 and 2.01 us at tt, the only corner run, and the settled frequency 1.4 and
       2.7 % lower than with the 11 x 11 um holds
   * - the window at twice its current with 8 x 8 um holds, and an eight-unit
       pcas diode with its sink switched on from the end of A1's boost to the
       release
     - t_steady 3.96 and 1.96 us at tt and ss_hot, and no steady period within
       the 6 us run at ff_cold. The CTAT copy that sets the sink's current is
       still 14 mV high when the diode switches on at tt, so the diode holds
       pcas 166 mV above its settled value, the starved cascodes pull the PTAT
       line 40 mV low, and the window follows
   * - the pcas diode at four units on four times the CTAT current, its sink's
       output and its drop at four units as well, with 8 x 8 um holds and the
       preset timer on two 12 x 12 um units
     - ``signoff run signoff/vfc.toml --only spec`` on a copy of the tables
       read t_steady 1.373, 1.419 and 1.345 us and a settled match of 0.150,
       0.108 and 0.038 % at tt, ss_hot and ff_cold. The bias bench, which
       hangs only the window on pcas, then read bias-good 0.709, 0.588 and
       4.893 us after the ramp against 0.147, 0.160 and 0.501 us, the window
       bench's line rows read 256 %/V at ff_cold, and the nonlinearity rose to
       0.910 %. With three units bias-good alone is 0.72 to 0.78 us, and the
       VFC reads 2.27 us at ss_hot
   * - the same four-unit diode with the start-up pull on pcas held until a
       copy of the CTAT current pulls a second sense node low
     - bias-good alone 1.09 to 1.38 us, and the VFC's t_steady 3.04 to 3.77 us
       at VI = 0.6 V, since the CTAT line then comes up slowly under a pcas
       held at 0.14 V
   * - three extra pcas diode units and their sink switched onto pcas by
       bias-good
     - bias-good alone 0.14 to 0.16 us, but pcas then overshoots by 190 mV,
       the VFC reads 2.07 and 2.27 us at ff_cold and ss_hot, and at tt its
       settled reference run did not reach the normal oscillation
   * - the preset timer on one 10 x 10 um unit instead of two, so that the
       release comes 0.3 us earlier
     - t_steady 2.79, 1.94 and 2.62 us at tt, ss_hot and ff_cold; at tt and
       ff_cold the periods that start 1.91 and 1.78 us after the ramp are
       still 2.1 and 1.3 % long, since the window has not settled either way

None of these cleared 2 us at every corner with margin and kept the bias
block's own rows. pcas was the first floor, since it left the CTAT line
millivolts off for a microsecond after the ramp, and the window's time constant
the second. A stronger pcas diode did the first part in the VFC, where
bias-good still came 0.13 to 0.20 us after the ramp. In the bias bench, pcas
rose past its settled value once the start-up pull let go, ahead of the CTAT
current that set its sink, and starved the CTAT pfets cascoded on it. At
ff_cold that held the block in a low-current state for 4.9 us. That is what
the copies that do not hang on pcas mend.

A third set of changes was run on copies of the table at commit 4712c3b, each
with the four-unit pcas diode, and is not kept unless the table says so. The
figures marked as the start-up bench's come from ``signoff sim
signoff/vfc.toml startup --schematic`` or ``signoff run signoff/vfc.toml
--only spec`` on the copy. The others come from power-up runs of the start-up
stimulus at VI = 0.6 V, 8 us long with a fixed 1 ns step, judged against the
run's own last two periods, with bias-good from the bias bench's stimulus.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Change
     - Result
   * - the copies that set pcas and ready taken off the cascoded CTAT mirror,
       as 6/3 um units, with 8 x 8 um holds and the timer on two 12 x 12 um
       units
     - no stall, but bias-good 0.65, 0.69 and 0.64 us after the ramp at tt,
       ss_hot and ff_cold, since the three extra units load the CTAT line;
       the start-up bench read 1.508 us at tt
   * - the same copies as 1/1.5 um units
     - bias-good 0.11, 0.13 and 0.10 us; t_steady 2.17, 2.24 and 1.98 us, now
       set by VH, which the PTAT surge of the core's start-up left about
       0.16 V high at the release at tt
   * - the copies as 1.5/3 um units, a quarter of the current
     - bias-good 0.48, 0.76 and 0.11 us
   * - the start-up nfet at 0.5/6 and 0.5/12 um, to soften the surge
     - bias-good 0.49 to 1.08 us, and VH still 0.3 to 0.5 V high after the
       core starts
   * - the window at twice its current, feeds doubled and string repeated
     - bias-good 0.57 to 0.62 us, since the feeds load the PTAT and CTAT
       lines; t_steady 2.12, 2.26 and 1.93 us
   * - the preset timer on two 10 x 10 um and two 8 x 8 um units
     - t_steady 1.93, 2.02 and 1.78 us, and 1.83, 1.93 and 1.69 us; the first
       full period runs 6 to 30 % long and the second holds
   * - VH tied to VL until bias-good, the timer on two 5 x 5 or two
       6 x 6 um units
     - t_steady 2.11 and 2.41 us at tt, where the periods that start 1.20 and
       1.53 us after the ramp are 3.6 and 1.2 % long
   * - VH tied to VL until bias-good, timer on two 8 x 8 um units (kept)
     - t_steady 1.76, 1.72 and 1.66 us; the start-up bench read 1.813, 1.716
       and 1.662 us, but C 23.9 and 31.3 mV above VL at the release at tt and
       ff_cold
   * - VH tied to VL until A1's boost ends, or until the release
     - until the boost ends, 1.63, 1.60 and 1.61 us with C 23 to 27 mV above
       VL at the release; until the release, the periods at ss_hot ran up to
       5.7 % short and t_steady was 2.24 us there
   * - 6 x 6 um holds
     - t_steady 1.79, 1.82 and 1.66 us, and the settled frequency 1.8 % lower
   * - the preset gate at four times its width, VH tied to VL until the
       boost ends
     - C 17.7, 5.7 and 21.0 mV above VL at the release
   * - the preset gate's pfet on a short inverter of its own (kept)
     - C 6.9, 3.4 and 8.2 mV above VL at the release, t_steady 1.76, 1.72 and
       1.66 us; the start-up bench read 10.1 mV at ff_cold
   * - the same with the preset gate at twice its width (kept)
     - C 4.0, 1.8 and 4.5 mV above VL at the release, t_steady 1.76, 1.71 and
       1.66 us
   * - holds of 9, 10 and 11 um, or 11 um on VL and 8 um on VH, on the kept
       table
     - with 9 to 11 um on both the period that starts about 1.6 us after the
       ramp stays 1.0 to 2.6 % off at one corner or more; with 11 um on VL
       alone t_steady 1.70, 1.67 and 1.66 us, but its third period at tt
       0.89 % long, and its nonlinearity was not run
   * - 3 pF added to pcas, the fault's old line, on the table with VH tied
       to VL
     - t_steady 1.72, 2.43 and 1.60 us: pcas no longer dominates, so the fault
       now adds its 3 pF to the CTAT line, which read 4.62, 5.96 and 3.57 us

Figures
~~~~~~~

The VFC's rows below are from the sign-off run of ``.ci/run`` on a clean clone
of commit 91aea5e, on the schematic, with the benches' steps at gear and
reltol 1e-4.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Row
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - sensitivity (MHz/V)
     - 2.472
     - 1.778
     - 3.409
     - 1.5 to 4.5
   * - nonlinearity (% of span)
     - 0.911
     - 0.777
     - 0.993
     - at most 1.0
   * - frequency_crosscheck (%)
     - 0.032
     - 0.016
     - 0.060
     - at most 1.0
   * - supply_current (uA)
     - 44.36
     - 43.93
     - 48.06
     - at most 60
   * - startup after a 1 us ramp (us)
     - 1.775
     - 1.716
     - 1.670
     - at most 2.0
   * - startup_settled_match (%)
     - 0.063
     - 0.016
     - 0.117
     - at most 0.2
   * - startup_release_capacitor (mV)
     - 3.83
     - 1.77
     - 4.69
     - at most 10
   * - startup_release_window (mV)
     - 435.5
     - 205.4
     - 513.2
     - at most 2
   * - startup_release_lines (%)
     - 22.48
     - 20.91
     - 22.20
     - at most 0.25

Every row but the two release rows holds at the three corners. The release
rows miss by design, since the preset now lets C go before the window and the
lines settle (see Start-up). The nonlinearity rose from 0.712, 0.630 and
0.689 % on the table of commit 196fd00, mostly from the smaller holds, whose
kick costs the slope more at the ends of the range. At ff_cold it keeps only
0.007 points of the row. The benches' earlier setting, gear at reltol 1e-3,
read 0.949 % there on the tables of commit 07234f4, 0.04 points lower (see
Solver setting). The start-up figure at tt comes from VI = 1.2 V, and at 0.6
and 1.8 V the steady part begins 1.77 and 1.57 us after the ramp.

Hand checks
~~~~~~~~~~~

F at VI = 1.2 V and tt by the equation, with the sized R1 (399.98 kOhm), Is1
(0.6722 uA), VY (0.45 V), M = 2, the effective C (532.9 fF), the window
bench's width at tt (0.4057 V) and the measured delay loss at tt (0.113), is

  F = (1 - 0.113) (Is1 + (1.2 - VY) / R1) / (2 M C (VH - VL)) = 2.613 MHz,

against 2.667 MHz in the run above, 2.0 % low and within the 3 % that the
check allows. On the table of commit 196fd00, with 11 x 11 um holds, the
transfer bench read 2.735 MHz and the equation was 4.5 % low. The delay loss
was taken from K, and the kick on the hold capacitors costs the slope more than
the middle of the range, so the loss that fits K overstates the loss at 1.2 V.

The supply figure at tt, 44.36 uA, is 19.9 % over the budget's 37 uA, outside
the 15 % of the check. The budget gives the two comparators 13 uA for tails of
3 I_F/M each, while each comparator here draws 6 I_F/M from vdd, 24.3 uA for
both at VI = 1.8 V with I_F/M = 2.024 uA. With that line in place of the
budget's, and the bias block's 0.80 uA for its four-unit pcas diode and copy
added, the branches sum to 49.1 uA, and the figure is 9.7 % under it. The miss
against the budget is listed as ``case:supply_budget``.

Frequency measurement
---------------------

The transfer bench writes one waveform of ``fout`` for each input step, and
its post script, ``benches/transfer_post.py``, reads them with the code in
``arrangelib/measure``. Each figure has a function of its own.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - How it is measured
   * - count frequency
     - Rising crossings of mid-supply, each placed by linear interpolation
       between samples. After two settling periods, six whole periods are
       divided by the time between their first and last edges. A record with
       too few edges, or one that never crosses mid-supply, fails.
   * - FFT frequency
     - The record from the first measured edge to its end is resampled onto a
       uniform grid of at least 16384 points, its window-weighted mean is
       removed, and it is Hann windowed and zero padded by 8. A parabola
       through the logarithms of the peak bin and its two neighbours places the
       peak.
   * - ``count_fft_diff_pct``
     - The magnitude of the FFT frequency's difference from the count, in
       percent of the count, greatest over the steps.
   * - ``sensitivity_mhz_per_v``
     - The least-squares slope of the counted frequencies against VI at 0.6 to
       1.8 V in 0.2 V steps.
   * - ``nonlinearity_pct``
     - The greatest deviation of a step from that line, in percent of the
       line's span from 0.6 to 1.8 V.

The post script reads ``transfer_vi0600.data`` to ``transfer_vi1800.data``
from the run folder, each a ``wrdata`` file of time and ``v(fout)``, and takes
mid-supply from ``SIGNOFF_VDD``. It fails on a missing or extra step and on a
missing or garbled file, and prints each step's two frequencies in lines that
signoff does not read as figures. The reader takes ngspice raw files, binary or
ascii, as well as ``wrdata`` files.

Run lengths come from counts of periods. The behavioural oscillator of the
tests takes the period from the third and fourth rising edges of a short first
run, and its measured run lasts 9.5 of those periods at a step of at most a
2000th of one. The VFC's settled step first runs 4 us with a step of at most
4 ns at reltol 1e-3, doubled at most four times until the run holds three
rising edges, and takes the period from the second and third. That run sets
only the measured run's length and step bound. The measured run lasts until the
third edge and seven periods more, so that it holds the two settling and six
measured periods and one to spare, and is lengthened by half, at most twice,
until it holds nine rising edges. Its step is at most a thousandth of the
period, and the solver is gear at reltol 1e-4 (see Solver setting). A
setting's error is not the same fraction of F at every step. Gear at reltol
1e-3 read F 0.14 to 0.38 % high across the steps at ff_cold, which moved the
nonlinearity by 0.02 points.

The measurement is checked against figures it was not written from. Synthetic
square waves of 4.0 to 8.0 periods in 0.05 steps read within 0.1 % by both
methods, and a wave at twice the frequency reads twice it. A behavioural
relaxation oscillator in ngspice, a current into 1 pF switched between 0.4 and
0.8 V, reads F = I / (2 C (VH - VL)) within 0.5 % at seven currents, and with a
fixed 10 ns delay it reads 1 / (1/F0 + 4 td) within 0.5 %. Through the post
script it gives the slope and nonlinearity that a least-squares fit of the
exact formula gives. The oscillator lives in ``tests/relaxation.py`` and never
stands in for a block.

One case misses. On a wave of 30 % duty cycle the FFT frequency is off by up
to 0.13 % for records of 4.0 to 4.15 periods, because the window leaks the
strong second harmonic onto the fundamental. The test keeps those lengths as
expected failures. The VFC's output runs near 50 % duty, where every length
passes, and the oscillator's records hold 7.5 periods after settling.

Supply and start-up measurement
-------------------------------

The supply and start-up benches write ``wrdata`` files with their vectors
named, and their post scripts, ``benches/supply_post.py`` and
``benches/startup_post.py``, read them with the functions in
``arrangelib/measure/transient.py``. Like the transfer bench's script, both
count edges at half of ``SIGNOFF_VDD``, read the run folder from
``SIGNOFF_DIR``, and on any fault print an error and exit with status 1
instead of printing figures.

The supply bench's command puts ``supply.data`` in the run folder, holding
``v(fout)`` and ``i(vsupply)`` among other vectors. The start-up bench's
command puts two runs there at each of VI = 0.6, 1.2 and 1.8 V,
``startup_vi0600_reference.data`` and ``startup_vi0600_powerup.data`` for the
first. The reference run starts from the settled preset state and releases by
itself. In the power-up run the
supply ramps from 0 V to ``SIGNOFF_VDD`` over the first 1 us. Both hold
``fout``, the capacitor, VL, VH, the preset, X, M7's gate and the bias lines
``bias_amplifier``, ``ncas``, ``pcas``, ``ptat``, ``ctat``, ``divided``,
``discharge_reference``, ``lower_bias``, ``upper_bias`` and ``y``, all inside
``xvfc``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - How it is measured
   * - ``idd_avg_ua``
     - The mean of ``-i(vsupply)``, since ngspice gives a feeding supply a
       negative current, over the six periods that the transfer bench counts
       after two settling ones. The current is integrated by the trapezoid
       rule on the simulator's own points and interpolated at both edges. A
       mean that flows into the supply fails.
   * - ``t_steady_us``
     - From the end of the ramp to the rising edge that opens the first
       period from which every period of the power-up run lies within 1 % of
       the settled period, greatest over the steps. The settled period is
       the inverse of the reference run's frequency, counted as the transfer
       bench counts it.
   * - ``settled_difference_pct``
     - The frequency over the power-up run's last three whole periods against
       the settled frequency, as a magnitude in percent, greatest over the
       steps.
   * - ``release_capacitor_mv``
     - V(C) - VL at the power-up run's release, greatest over the steps. It
       keeps its sign, since the capacitor may sit below VL.
   * - ``release_window_mv``
     - The greater magnitude of VL and of VH less its value at the reference
       run's release, greatest over the steps.
   * - ``release_line_pct``
     - Each bias line less its value at the reference run's release, as a
       magnitude in percent of that value, greatest over the lines and the
       steps.
   * - ``release_amplifier_mv``
     - X - VI at the power-up run's release less X - VI at the reference
       run's, as a magnitude, greatest over the steps.

The release is the preset's fall through mid-supply. The reference run
releases once, at its first fall. The preset may pulse while the supply
rises, so the power-up run releases at its last fall, and that fall must
come after the ramp.

Periods are taken between the rising edges that follow the ramp. The
power-up run must last at least 4 us past the ramp, its last period must
itself lie within 1 % of the settled one, and at least three whole periods
must follow the edge that starts the steady part. A run that misses any of
these fails with the condition it missed. Each step's line also gives M7's gate
and X - VI in both runs, every line's difference, and the first three edges
of ``fout`` after the release, rising or falling, in microseconds after the
ramp. These lines carry no ``=``, so signoff does not read them as figures.

The functions are checked on synthetic records written as ngspice writes
them. A period of 1.0101 settled periods delays the steady start by that
period and one of 1.0099 does not, and the same holds for 0.9899 and 0.9901.
A current of 25 uA with a ripple of one period, raised by 75 uA away from
the measured periods, reads 25 uA within 0.01 uA. Each figure taken as a
greatest is checked with the greatest value placed first and last.

Bench runs and cost
-------------------

The transfer, supply and start-up benches are bench commands of signoff, each
``benches/vfc_steps.py`` with the bench's name. A command writes each step's
deck from one of two templates, ``benches/settled_step.sp`` for one VI from
the preset's settled state and ``benches/powerup_step.sp`` for one VI from
0 V over the 1 us ramp, with signoff's header and netlist in place of the
template's own library and netlist lines. Each step is one ngspice run on one
thread in a folder of its own under ``steps``, beside the sign-off run's
``spec`` folder. The command copies each step's waveform into the bench's run
folder under the name that the post script reads, and then runs the post
script, whose figures it prints.

.. list-table::
   :header-rows: 1
   :widths: 14 50 36

   * - Bench
     - Steps at a corner
     - Shared with
   * - transfer
     - settled steps at VI = 0.6 to 1.8 V in 0.2 V steps, or at 0.6 and 1.8 V
       alone where the row sets ``outer_steps``
     - every settled step of the same corner
   * - supply
     - the settled step at 1.8 V
     - the transfer bench's
   * - startup
     - at VI = 0.6, 1.2 and 1.8 V, or at 0.6 V alone where the row sets
       ``lowest_step``, the settled step as the reference and a power-up
     - the references are the transfer bench's steps

Benches share a step through its key, a hash of its deck with the comment
lines left out, because signoff heads each bench's netlist with a comment that
names the bench. The switches ``outer_steps`` and ``lowest_step`` are left
out of the deck too, since no step reads them. A command that asks for a step
whose lock another holds waits for it and reads its result. A step that
failed fails every bench that asks for it, naming the step, and a step whose
owner died without a result is run again. A fault's copy has another netlist,
so its steps have other keys, and it runs in a folder of its own. The settled
step saves every vector that the three post scripts read. Each command runs
its own steps one after another, so a corner's transfer takes seven steps'
time.

Faults at one corner
~~~~~~~~~~~~~~~~~~~~

signoff simulates a fault's row at every corner of that row, so the VFC's
planted faults are judged on two rows of the project at tt alone, each with
``corners = ["tt"]`` and its reason. ``sensitivity_ends_tt`` is the slope
between VI = 0.6 and 1.8 V from the transfer bench's two outer steps, and the
faults ``mirror_output_width`` and ``caparray_tripled`` must fail it.
``startup_low_tt`` is the start-up row's figure at VI = 0.6 V, and
``startup_slow_line`` must fail it. In the clean-clone run of d7da2a0 that
fault read 4.61 us at tt and VI = 0.6 V, and at 1.2 and 1.8 V its runs ended
before they settled. A fault run then simulates two steps. In the clean run
both rows read steps that the transfer and start-up benches run anyway, so
they cost no simulation there. The specification's rows keep every corner.

Solver setting
~~~~~~~~~~~~~~

``make convergence`` runs the transfer bench's step at VI = 0.6 V at ss_hot,
1.2 V at tt and every step at ff_cold under each solver setting, and compares
each with a reference run of gear at reltol 1e-5 and a step of at most a
4000th of the period. A setting meets the criterion when every frequency lies
within 0.3 % of the reference, K at ff_cold within 0.3 % and the nonlinearity
at ff_cold within 0.02 points. It runs ngspice with the kit's combined library
and its own start-up settings, not signoff's, and prints each setting's CPU
seconds over the nine runs. The table below is from
``python3 benches/convergence.py --jobs 6``, the command of
``make convergence JOBS=6``, at commit 0a34d6e. Its reference runs were read
again from an earlier start of the same command, so their seconds were not
recorded. Other simulations shared the machine, so the seconds compare the
settings with each other and are no cost of a sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 34 16 14 18 10 8

   * - Setting
     - Worst F error (%)
     - K error (%)
     - Nonlinearity error (points)
     - CPU seconds
     - Meets
   * - gear, reltol 1e-3, period/1000
     - +0.379
     - +0.256
     - -0.0208
     - 1642
     - no
   * - gear, reltol 1e-4, period/1000
     - +0.019
     - +0.021
     - -0.0017
     - 2248
     - yes
   * - trap, reltol 1e-4, period/1000
     - +0.053
     - +0.015
     - +0.0053
     - 2038
     - yes
   * - gear, reltol 1e-3, period/250
     - +1.616
     - +1.539
     - +0.1596
     - 947
     - no
   * - gear, reltol 1e-4, period/250
     - +0.763
     - +0.103
     - -0.0113
     - 1881
     - no
   * - gear, reltol 1e-4, period/100
     - +0.354
     - +0.192
     - -0.0353
     - 1825
     - no
   * - trap, reltol 1e-4, period/250
     - +1.025
     - -0.163
     - +0.0464
     - 1352
     - no
   * - trap, reltol 1e-3, period/250
     - +0.694
     - +0.784
     - -0.0638
     - 875
     - no

The reference reads K 3.4082 MHz/V and a nonlinearity of 0.9922 % at ff_cold,
so the row holds there by 0.008 points. The benches' setting until then, gear
at reltol 1e-3 and a thousandth of the period, read F up to 0.38 % high and
the nonlinearity 0.021 points low, outside the criterion. Every setting with a
step bound of a 250th or a 100th of the period misses it as well. Of the two
that meet it, trap is the cheaper, but its nonlinearity error of +0.005
points is most of the row's margin, so the benches take gear at reltol 1e-4,
whose error is 0.002 points, for about 10 % more time.

Cost
~~~~

The figures below are from ``.ci/run`` on a clean clone of commit ca5d2dc,
timed with ``/usr/bin/time`` on the 8-core machine with an empty HOME. Each
step's CPU seconds are those that the bench command recorded in its folder.
Every settled step ran once, for the transfer, supply and start-up benches
and both rows at tt together.

.. list-table::
   :header-rows: 1
   :widths: 28 24 16 16 16

   * - Steps
     - Runs a corner
     - tt (CPU s)
     - ss_hot (CPU s)
     - ff_cold (CPU s)
   * - settled, VI = 0.6 to 1.8 V
     - 7, 135 to 244 s each
     - 1242
     - 1177
     - 1321
   * - power-up, VI = 0.6, 1.2 and 1.8 V
     - 3, 150 to 230 s each
     - 521
     - 484
     - 610

The VFC's steps took 5354 CPU seconds in the main run and the three VFC
faults' six steps 684 more. The whole ``.ci/run`` took 23 minutes 20 seconds
and 7005 seconds of user plus system time, 116.7 core-minutes, with 1185
tests passed and 4 expected failures, the spec group in 1007 s and the faults
in 242 s. The run of commit 91aea5e before it, with the same benches and the
same figures, took 32 minutes 28 seconds and 161.6 core-minutes, its steps
7539 and 1053 CPU seconds, since other work shared the machine. The clean
clone of d7da2a0, before these benches, took 112 minutes 23 seconds and 386.6
core-minutes. The budget of 110 core-minutes is not met in either run, and
signoff/pending holds it as ``runs:ci_budget``. Gear at reltol 1e-4 took
about 1.4 times the earlier setting's time in the convergence study, and the
specification asks for 21 settled steps and 9 power-ups. The cuts that the
plan names and that remain are steps that start at the preset's release,
whose 0.55 us is about a fifth of a settled step's simulated time at VI =
1.8 V, and power-ups cut to the row's 2 us and four periods after the ramp
(review finding 35). Neither has been run. Two settling and four measured
periods were checked on the study's records and are not taken, since the
reference's nonlinearity at ff_cold reads 0.9989 % over them against
0.9922 % over six, the steps being still settling at VI = 1.8 V.

Sample-and-hold
---------------

The switch tracks while ``sample`` is high and holds while it is low, for as
long as either state lasts.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Rule
     - Pending row
   * - The hold bench starts vout from the opposite end of the input range,
       requires vout to reach VI before the hold edge, and moves vin to the
       opposite end during the hold, so that a switch stuck on or stuck off
       fails and the off switch's leakage and feedthrough are measured. A hold
       run at ff and 125 C is added.
     - case:hold_acquire
   * - A small transmission gate in parallel with the boosted switch, turned
       on just before it, keeps vout tracking when ``sample`` stays high or
       the chip powers up with it high. It is benched at power-up with
       ``sample`` high and over 10 ms of tracking at ff and 125 C.
     - case:hold_track_high
   * - The overstress check runs at a 1.98 V supply with successive samples
       alternating between 0.6 and 1.8 V. The boosted gate's rise is slowed,
       if needed, until no device sees more than 1.98 V.
     - case:overstress_step
   * - The pfet of the switch's transmission gate has its n-well on a port of
       its own, so that the boost is not clamped by a well tied to VDD.
     - none; the tgate generator's ``well`` option provides it
