Design
======

The VFC converts a sensor voltage of 0.6 to 1.8 V into a square wave whose
frequency a microcontroller timer counts. A bootstrapped sample-and-hold
ahead of it holds the sensor voltage during a conversion. The topology, the
operating point and the budgets follow the project plan, "arrangelib: SKY130
analog primitives and a multivibrator VFC", sections Design and Budgets, and
the frequency follows equation (2) of "A Low Power High Sensitivity CMOS
Multivibrator Based Voltage to Frequency Convertor", section II.A.

Neither block is built at this revision. This page gives the operating point
that the sizing script sets, the way the benches measure frequency, and the
rules that each block must meet where the design reviews fixed a rule that the
plan does not state. Each rule has a row in ``signoff/pending`` until a passing
bench or check covers it.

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

Both fit the sensitivity row's 1.5 to 4.5 MHz/V. I_F at VI = 0.6 V stays at
0.948 uA or more with res high, against the plan's least of 0.5 uA. The first
plan's point, 2 M C (VH - VL) = 0.96e-12 F.V sized for the equation's K, reads
1.479 MHz/V at ss_hot once the delay loss is entered, and 1.700 MHz/V without
it. A test of the sizing keeps that case failing.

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

Run lengths come from counts of periods. A short first run gives the period
from its third and fourth rising edges, and the measured run lasts 9.5 of
those periods at a step of at most a 2000th of one. The behavioural oscillator
of the tests runs this way.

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
