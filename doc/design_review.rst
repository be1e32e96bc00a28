Design review
=============

These tables record the findings of the review of the VFC plan, those of the
review of the plan after the feasibility run, the cases of a second review of
the sample-and-hold, the findings of a third review made before the VFC is
assembled, and one finding on the assembled schematic. Each entry gives the
failing case, its severity, the fix in the plan or the reason there is none,
and the test or run that covers it or the step of the plan that will add it.

The fixes built so far are the mirror generator's low-voltage cascode of
finding 4, the separate n-well port of finding 10, the frequency measurement of
findings 2 and 9, and the sizing of finding 15. The schematic blocks of step 4b
carry the window of findings 1 and 13, the comparators of findings 3 and 14
with their tails from I_F/M as finding 2 asks, and the V-to-I stage and A1 of
findings 11 and 12. The preset of findings 5, 16 and 17 and the start-up rows
of findings 18 and 19 come with the VFC schematic of step 4c. The steps are
those of the plan's order of work.

1. Skeleton and first primitives.
2. Mirror and diff pair, with the ring check.
3. Capacitor and resistor arrays.
4. Sizing, measurement and the schematics with their benches, in five parts.

   - 4a. Sizing script and frequency measurement.
   - 4b. Bias, window, comparator and A1 blocks with their design benches.
   - 4c. The VFC schematic with the preset, its transfer, supply and startup
     benches, and its faults.
   - 4d. Line and spread benches on the schematic, the crossings, ``make mc``
     and the temperature study.
   - 4e. The crossings closed on the schematic.

5. Layout of the blocks and the VFC, extraction and the extracted benches.
6. Crossings and mismatch on the extracted netlist, with start-up and line
   closed.
7. Views.
8. Sample-and-hold.

First review
------------

The first version of the plan was examined by three reviewers, each looking for
one kind of failure across the whole design. One took ordinary operation, one
took limits and mode changes, and one took budgets. Their cases were worked with
small ngspice runs of single devices, comparators and behavioural loops, and no
full VFC was simulated. Findings that described the same fault were merged into
ten, and findings 11 and 12 arose while the plan was being revised. The pfet
thresholds and the missing resistor coefficient were measured again in a
separate ngspice run before the plan was changed. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 33 14 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ngspice 45 drops the temperature coefficient of res_xhigh_po, so a
       0.69 x 100 um resistor reads 315.45 kOhm at -40, 27 and 125 C. With a
       PTAT window, K falls to 1.44 MHz/V at ss_hot and rises to 4.34 MHz/V at
       ff_cold, and no nominal K meets both.
     - Blocks the sensitivity row.
     - The window width is a MOS-only reference times a ratio of xhigh_po
       resistors, rising about +1.2e-3/K. The same window then suits the
       simulated models and silicon, which has the coefficient.
     - Transfer bench at ss_hot and ff_cold, and the resistor-coefficient study
       with the kit's coefficient applied to the sheet resistance (step 4).
   * - 2
     - A fixed comparator delay at each threshold adds 2 (tdH + tdL) to the
       period, twice what the first plan allowed. The simulated microamp
       comparators took 9 to 57 ns, and a loop with ideal sources gave 0.8 to
       1.5 % nonlinearity and K down to 1.40 MHz/V at tt.
     - Blocks the nonlinearity and sensitivity rows.
     - Each comparator tail is biased by a copy of I_F/M, so the delay scales
       with the period and becomes a gain error (0.29 % nonlinearity in the
       review's loop). The comparators' input capacitance is counted in C.
     - The behavioural oscillator of ``tests/test_oscillator.py`` reads
       1 / (1/F0 + 4 td) within 0.5 % with a fixed 10 ns delay at seven
       currents, where 1/F0 + 2 td would miss at every one. The comparator
       delay bench (step 4b) holds the delay at each threshold under 0.093 of
       the half period at every corner and supply. The transfer bench judges
       the whole loop in its rows ``sensitivity`` and ``nonlinearity`` at the
       three corners on the schematic (step 4c).
   * - 3
     - The first window (VL 0.45 V and VH 0.75 V at 27 C, PTAT) lies above the
       range of a PMOS-input comparator, since pfet_01v8 needs 0.9 to 1.1 V of
       Vsg at L of 0.5 to 1 um. Such a pair keeps its tail only up to 0.45 to
       0.54 V at tt, while VH reaches 1.0 V at ss_hot and the upper comparator
       loses half its tail at 1.62 V.
     - Blocks every binding row.
     - The window is placed from a DC sweep of each comparator's tail current
       against common-mode input. It keeps 100 mV of margin, overshoot
       included, at every corner and at 1.62 and 1.98 V.
     - The comparator bench (step 4b) holds the floor margin at every
       corner and at 1.62, 1.8 and 1.98 V on the schematic. At the crossing
       ss, -40 C it is 74 mV, listed as ``case:comparator_floor_cold``.
   * - 4
     - Stacked-diode cascode mirrors need 2.1 to 2.8 V for PMOS and 1.3 to
       1.6 V for NMOS. At 1.8 V the charging mirror passes only nanoamps and
       the bias core cannot start.
     - Blocks every binding row.
     - Mirrors use low-voltage cascodes. The cascode gate line is a port of the
       mirror generator and is biased from the bias block.
     - Operating-point bench printing Vds - Vdsat of every device at the three
       corners and at VI = 0.6 and 1.8 V (step 4). On the generator side, the
       mirror's cascode option draws each branch as a mirror device under its
       own cascode, with the cascode gates on the port vcas. The swept cells
       mirror_pfet_r1x1x3_w2_l0p5_d1_cascode and
       mirror_nfet_r2x3x3_w1_l0p5_d2_cascode_gate pass drc, lvs and pex with
       it, and a test checks that every cascode's source is its own mirror
       device's drain. The operating-point bench (step 4b) measures every
       device of the blocks. Its least headroom misses 50 mV at each corner,
       listed as ``vfc:spec:operating_point_headroom/schematic``.
   * - 5
     - The capacitor starts from 0 V. At ss_hot and VI = 0.6 V the first charge
       to VH takes 1.6 to 2.2 us after the bias is up, so the first steady
       period begins near 2.9 us against a limit of 2 us.
     - Blocks the start-up row.
     - At power-on a transmission gate holds C at VL and the latch is set to
       charge until bias-good rises.
     - The startup bench, row ``startup``, at the three corners and VI = 0.6,
       1.2 and 1.8 V on the schematic (step 4c). It runs with the preset of
       the ``vfc`` table, which holds C at VL and the latch set to charge
       until a timer started at bias-good runs out (findings 16 and 17). The
       run with a 100 us supply ramp is not built yet. It comes with the
       crossings of step 4d (issue "Line and spread on the VFC schematic"),
       and both runs are repeated on the extracted netlist in steps 5 and 6.
   * - 6
     - With every bias PTAT, the supply current at 125 C with res low reaches
       about 65 uA against 60 uA, T/R being 1.9 with the kit's coefficient. CI
       never runs that corner.
     - Blocks the supply-current row at a crossing.
     - Only the bias core and the window reference are PTAT, and the
       comparators follow I_F. The budget is 35 uA at 27 C.
     - The supply bench judges the row ``supply_current`` at the three
       corners on the schematic (step 4c). Its run at ff and ss, 125 C, with
       res and cap low belongs to the crossings of step 4d (issue "Line and
       spread on the VFC schematic") and is not built yet.
   * - 7
     - The first mismatch budget left out the pair coefficients (4.75 and
       8.28 mV um) and the gain of the planned current subtraction, x1.19 on
       I2 errors and x1.52 on the window copy. In the planned area 3 sigma came
       to nearly 14 %.
     - Blocks the spread stretch row.
     - The V-to-I stage becomes a pass device and a flipped voltage follower
       with no subtraction. About 8,000 um2 of matched gate area is set aside,
       and the comparators use NMOS pairs of about 50 um2 a side.
     - 30-sample schematic runs with mismatch on one group at a time (step 4),
       then the spread bench (step 6).
   * - 8
     - CI was budgeted as 25 wall minutes on 8 cores. Counted in core-minutes
       it is about 143, so a 2-core machine needs at least 72 minutes, past the
       limit of 60.
     - Blocks the CI limit.
     - The budget is 100 core-minutes, with at most 35 s of one core per
       extracted transient step. ``make test`` is timed on two cores at every
       step that adds simulations.
     - Timed ``make test`` under taskset on two cores, from step 1 onward.
   * - 9
     - An FFT peak taken with a Hann window and a three-point fit on linear
       magnitude errs by up to 1.2 % when the record holds 4 to 8 periods and
       is not whole. Real periods will also differ from the formula.
     - Risk to the frequency cross-check row.
     - The FFT is zero padded by 8 and the fit is made on log magnitude. Run
       lengths come from the edges of a short first run.
     - ``tests/test_measure.py``: square waves of 4.0 to 8.0 periods in 0.05
       steps each read within 0.1 % by both methods. On a 30 % duty wave the
       FFT misses by up to 0.13 % at 4.0 to 4.15 periods, which the test keeps
       as expected failures (Design, section Frequency measurement).
   * - 10
     - At VI = 1.8 V the bootstrapped gate reaches about 3.4 V, so a single
       cascode in the turn-off path sees 1.9 to 2.1 V, above 1.98 V. A pfet
       with its well tied to VDD also clamps the boost.
     - Risk, fails the overstress check.
     - The turn-off path has two stacked cascodes, and the transmission-gate
       generator has a separate n-well port.
     - Overstress check on the hold bench at ss, -40 C and at tt (step 8).
       The n-well port is built, and the swept cell
       tgate_tgate_n2_p4_l0p15_well passes drc and lvs with it.
   * - 11
     - A complementary input pair for A1 sized for strong inversion needs Vgs
       plus Vsg plus two saturation voltages, about 2.0 V at ss and -40 C. A1
       would then lose gain in the middle of the input range.
     - Blocks the nonlinearity row at the slow cold crossing.
     - Both pairs run in weak inversion at about 100/0.5 and 0.5 uA. At ss and
       -40 C, Vsg of 0.94 V and Vgs of 0.51 V leave an overlap from about 0.61
       to 0.76 V.
     - A1 bench, with loop gain and offset against VI, at the corners and the
       slow cold crossing (step 4). Built in step 4b with A1's pair at 80/1
       um in weak inversion. At ss, -40 C and 1.62 V the A1 of commit
       76464d2 held X within 0.004 mV of VI at VI = 0.6 V.
   * - 12
     - The first V-to-I stage returned R1 to VDD and subtracted a replica, so
       full scale depended on two matched resistors and two op-amps.
     - Risk.
     - The stage is replaced by the topology of finding 7. The top step then
       loses about 0.1 % of span because the pass device is in triode there.
     - The transfer bench, whose top step is VI = 1.8 V, in its rows
       ``sensitivity`` and ``nonlinearity`` at the three corners on the
       schematic (step 4c). The A1 bench (step 4b) holds M7's drop at VI =
       VDD in the row ``amplifier_m7_drop`` and the output current's bend in
       ``amplifier_current_nonlinearity`` at the three corners.

The CI time figures that finding 8 asks for at the first step are recorded in
the project's closing notes, not here.

Finding 1 was questioned at step 3 on the strength of runs with the older
``libs.tech/ngspice`` library, in which both xhigh_po models carried the kit's
coefficient and the width-specific one read 8 % below the generic one. That is
not the library that the specification names or that signoff simulates, and
none of its figures carries over to this project. The finding stands for every
figure that signoff judges.

With the combined library, the values check now reads every swept resistor
array at -40, 27 and 125 C. ngspice keeps the small coefficient of the two
heads and drops that of the body. The string nearest R1, eight 0.69 x 17.1 um
units, reads as follows in ``make values`` at commit e549d21.

.. list-table::
   :header-rows: 1

   * - Cell
     - -40 C
     - 27 C
     - 125 C
   * - ``resarray_w0p69_l17p1_s8_d1``
     - 431.48 kOhm
     - 431.52 kOhm
     - 431.27 kOhm

The whole string moves by less than 0.06 % over 165 K, against about 39 %
that the card's body coefficient would give. The generic and the width-specific
name of a 0.69 x 100 um unit both read 315.45 kOhm at 27 C, the hand figure
to five figures, in an ngspice run that a test of the values check repeats. The silicon case, with the
kit's coefficient applied to R1 and the window's resistors by temperature, is
the temperature study of step 4d, listed in ``signoff/pending`` as
``study:resistor_coefficient``. R1 is sized in the combined library, where
eight 0.69 x 17.1 um units give 431.5 kOhm. The sizing script therefore draws
R1 as eight 0.69 x 15.85 um units, 399.98 kOhm by the same hand figures.

Review after the feasibility run
--------------------------------

After the transistor-level run of the core loop, the plan changed A1 to an
NMOS-input folded cascode with Miller compensation and a bleed sink, moved the
window to about 0.8 and 1.2 V, and widened the comparators. One reviewer with
no part in the plan then checked the revised plan with small ngspice runs of
single devices, one comparator first stage and one tail mirror. The full loop,
A1 and the bias block were not simulated. Three faults were shown, and each
was fixed in the plan with no limit eased. Figures marked estimated are
arithmetic from the plan's own numbers.

.. list-table::
   :header-rows: 1
   :widths: 5 33 14 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - One reference current through one string sets both thresholds, so VL
       and VH both carry the width's +1.2e-3/K. VL falls to 0.736 V at -40 C
       (0.70 V with overshoot) and VH rises to 1.341 V at 125 C (estimated).
       In simulation the lower comparator's tail kept only 83 to 88 % at
       0.70 V at ff and -40 C, and at 125 C and 1.62 V a pair with 2/0.5
       loads had a gain of 1 at 1.341 V. Even 16/0.5 loads halved the gain at
       1.47 V, where the 100 mV rule needs 1.476 V. Raising the whole window
       only moves the failure to the top.
     - Blocks every binding row at ff_cold and at the fast hot crossing at
       1.62 V.
     - VL is held flat over temperature near 0.85 to 0.9 V, and only the width
       VH - VL carries the coefficient, for example through a CTAT current at
       the string's lower tap. The comparators' tail devices are wide and run
       in weak inversion.
     - The window bench prints VL, VH and the width at -40, 27 and 125 C and
       holds VL's drift within 10 mV, and the comparator bench holds 100 mV
       of floor and ceiling margin at every corner and at 1.62 and 1.98 V on
       the schematic (step 4b). The floor margin at the crossing ss, -40 C
       is 74 mV, listed as ``case:comparator_floor_cold``.
   * - 14
     - The comparator common-mode bench swept only the tail current. At 125 C
       and 1.62 V that current stayed flat from 1.1 to 1.376 V while the gain
       fell from 55 to 1 (simulated with 2/0.5 loads, the input device's
       drain meeting its source). A comparator that cannot switch at VH
       passes the bench that places the window.
     - Blocks the window placement of finding 3.
     - The ceiling is taken where the small-signal gain halves in a sweep
       against common mode (or from the delay at the slowest ramp), at the
       hot corners and 1.62 V. The tail sweep stays for the floor at the cold
       corners.
     - The comparator bench runs both sweeps with the real tail mirror
       (step 4b). The gain did not halve below the supply at any corner or
       supply that was run, so the ceiling is the supply there.
   * - 15
     - The plan's first table sized 2 M C (VH - VL) = 0.96e-12 F.V for the
       equation's K of 2.60 MHz/V. The comparator delay takes 11 to 13 % of
       that, so the loop runs at 2.27 to 2.35 MHz/V, and the corner factor of
       0.65 leaves 1.47 to 1.53 MHz/V at ss_hot against 1.5 (estimated). The
       feasibility run passed only because its MIM was 0.486 pF.
     - Blocks the sensitivity row at ss_hot.
     - C is sized for the loop's K, about 0.85e-12 F.V for 2 M C (VH - VL),
       with C counting the MIM, the comparators' inputs and the node's
       extracted capacitance. The delay loss and the node's capacitance are
       lines of their own in the corner budget.
     - ``tests/test_sizing.py``. The first plan's point reads 1.479 MHz/V at
       ss_hot with the delay loss entered and 1.700 MHz/V without it, and the
       test requires the first to fail the row and the second to pass. The
       sized point gives 0.8459e-12 F.V and a least K of 1.676 MHz/V (res
       high, cap high, 125 C). The transfer bench judges the row
       ``sensitivity`` at the three corners, ss_hot among them, on the
       schematic (step 4c) and then on the extracted netlist (step 5). The
       faults ``mirror_output_width`` and ``caparray_tripled``, planted in the
       VFC schematic, must fail the project row ``sensitivity_ends_tt``, the
       same slope at tt from the bench's two outer steps. The sizing is run again with the
       comparators' measured input capacitance when the VFC is assembled,
       listed as ``case:comparator_input_capacitance``.

Second review
-------------

The second review raised three cases against the sample-and-hold and its
checks. Nothing was simulated for any of them, and the figures they give are
estimates, not results. The sample-and-hold is not built yet (step 8), so each
fix is a rule that the sample-and-hold and its benches must follow. The rules
are stated in Design, section Sample-and-hold, and only there.

.. list-table::
   :header-rows: 1
   :widths: 5 33 14 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The hold bench holds a fixed VI with vin left at VI, so a switch stuck
       on or stuck off reads about 0 mV of pedestal and droop and passes. The
       off switch never has voltage across it, so its leakage and the input
       feedthrough go unmeasured, although in use it can see 1.2 V, with the
       worst leakage at ff and 125 C.
     - Blocks the pedestal and droop rows, which pass a broken switch.
     - The rule for the hold bench in Design, section Sample-and-hold.
     - Not built yet, listed in ``signoff/pending`` as ``case:hold_acquire``
       (step 8).
   * - S2
     - The sample port promises tracking while sample is high, for any length
       of time, but the bootstrap capacitor is charged only while sample is
       low. After power-up with sample high the gate is never boosted, and if
       sample stays high the floating gate leaks about 1 V in 10 ms (1 pF,
       100 pA), so the switch turns off at high VI and the VFC reports a stale
       voltage.
     - Breaks the tracking that the port table promises, and no row fails.
     - The rule for tracking with sample held high in Design, section Sample-and-hold.
     - Not built yet, listed in ``signoff/pending`` as
       ``case:hold_track_high`` (step 8).
   * - S3
     - The overstress check runs only on the hold bench at a fixed VI and
       1.8 V, where the switch sees about 1.8 V. At the 1.98 V supply that the
       line bench allows, with 0.6 V held and vin at 1.8 V, the boosted gate
       heads for about 3.8 V when sample rises. If it rises faster than vout,
       the gate-to-vout voltage nears 3.2 V at every large upward step.
     - Overstresses 1.8 V devices in normal use, and the check misses it.
     - The rule for the overstress check in Design, section Sample-and-hold.
     - Not built yet, listed in ``signoff/pending`` as
       ``case:overstress_step`` (step 8).

Third review
------------

The third review took the plan as it stood before the VFC schematic was
assembled. One reviewer with no part in the plan was given the requirements,
the plan and the work item that assembles the VFC schematic, and looked for
failures at limits and at changes of mode where the parts join. No block
existed yet, so every case was a single device or a small circuit run in
ngspice 45 with the combined library, at sizes the reviewer chose, with ideal
string resistors and an ideal C. Four faults were shown, all of them in
start-up. Each was fixed in the plan, in the notes on the choices of section
Blocks and in sections Budgets and Benches, and no limit was eased.

Three suspects cleared. Charge sharing at the switching gates steps C by +7.5
to +9.0 mV and by -12 mV, which is estimated to cost about 0.5 %/V of line
sensitivity. With C pushed to VDD the upper comparator does not lock up, and
with 2/0.5 loads at tt and 1.62 V it stays low until its input reaches VH +
76 mV, a case that finding 14 already covers. The window string moves with the
supply by 0.80 %/V at ss_hot when fed by 14/14 mirrors, and by about 0.1 %/V
with 40/5 or 80/2 mirrors.

.. list-table::
   :header-rows: 1
   :widths: 5 33 14 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The plan's preset held C at VL with the latch set to charge, so the
       charge gate stayed closed and I_F/M ran through C into the VL tap. With
       a 1 uA string at tt (VL 0.870 V, VH 1.268 V), C and VL rose to 1.28 V at
       VI = 0.6 V, and C to 1.68 V at VI = 1.8 V. At release C then started at
       or above the true VH.
     - Blocks the start-up row at ss_hot and VI = 0.6 V, the case that the
       preset is for.
     - While the preset is on, both switching gates are held open and only
       the preset gate touches C. At release the preset gate opens one gate
       delay before the charge gate closes.
     - The preset of the ``vfc`` table holds both switching gates open while
       it is on. The charge gate's drive takes the preset through one more
       gate than the preset gate's drive does, which sets the order at
       release. In the startup bench at the three corners (step 4c), the row
       ``startup_release_capacitor`` requires V(C) - VL at release of at most
       10 mV, and the row ``startup_release_window`` requires VL and VH within
       2 mV of their settled values at release.
   * - 17
     - M7's gate sits at 0.77 to 1.08 V at VI = 0.6 V and at 0.25 to 0.29 V
       at VI = 1.8 V (20/0.5, 1 uA bleed, R1 of 400 kOhm, VY of 0.45 V), so
       the voltage on the Miller capacitor spans 1.67 to 2.02 V. Whatever
       point the preset holds, one end of the range is left with 0.6 to
       1.4 us of slew at 1.4 V/us, and at VI = 1.8 V the first steady period
       begins near 1.9 to 2.4 us (estimated).
     - Blocks the start-up row at VI = 1.8 V.
     - A1's tail and folding currents are raised about eight times while the
       preset is on, and the preset releases a fixed delay after bias-good.
     - While the preset of the ``vfc`` table is on, A1's bias diode first
       takes three more units of current, so that its tail, folding and
       bleed currents run at four times their running values, and a second
       timer ends that boost 0.29 us after bias-good, about 0.57 us before
       the release at tt. Eight times up to the release, as the fix reads,
       left A1 recovering when C was let go, and the first periods ran up to
       82 % short (design description, section Power-on preset). A timer
       started at bias-good sets the release. The startup bench prints X - VI
       at release against the settled run's as ``release_amplifier_mv``,
       which no row holds; the row ``startup`` misses while A1 has not
       settled (step 4c). The run with M7's gate started at each rail is not
       built yet. It comes with the crossings of step 4d (issue "Line and
       spread on the VFC schematic").
   * - 18
     - Large matched mirrors on sub-microamp lines are slow to settle. A pfet
       mirror of 196 um2 devices stepped to 1 uA reached 1 % in 1.8 us,
       devices of 200 um2 at 0.5 uA took 2.2 to 3.4 us, and devices of
       16 um2 took 0.15 to 0.28 us. The plan put 8,000 um2 of matched area on
       lines of 0.5 to 3 uA and allowed 0.5 us, and bias-good watches only the
       core. The preset would then let go while Is1, I_F and the window
       current still drift, for 2.0 to 3.2 us at ss_hot (estimated).
     - Blocks the start-up row at ss_hot.
     - The budget gains a start-up line, under which every bias line's gate
       charge over its current is at most 0.3 us at ss_hot and VI = 0.6 V.
       Matched area goes on lines of several microamps, a line that misses
       gets a speed-up that acts only during the preset, and the release
       delay is sized from the slowest line.
     - The startup bench's row ``startup_release_lines`` requires every bias
       line within 0.25 % of its settled value at release (step 4c). By
       hand estimate the lines of the step 4b blocks miss the 0.3 us line,
       listed as ``case:bias_line_settling``. The release is not sized from
       the slowest line. It comes before the lines settle, and the row
       ``startup`` holds on the period after the first (design description,
       VFC, Start-up), so ``startup_release_lines`` misses.
   * - 19
     - The plan's startup bench took its settled frequency from its own run,
       and every other bench starts from a DC operating point. A run that ended
       while a slow line still drifted, or a power-on that landed in a second
       steady state, would then read as settled.
     - The startup bench cannot see a real miss.
     - The settled frequency is the transfer bench's at the same corner and
       VI, which the start-up run must meet within 0.2 %, and the run lasts
       at least 4 us past the ramp.
     - The startup bench compares its run's late frequency with the transfer
       bench's figure in the row ``startup_settled_match`` (step 4c). The
       fault ``startup_slow_line``, 3 pF on ctat, the gate line of the bias
       block's CTAT mirror, must fail the project row ``startup_low_tt``, the
       start-up row's figure at tt and VI = 0.6 V. It was on pcas until
       the four-unit pcas diode made that line too strong for 3 pF to fail the
       start-up row at every corner.

After the VFC schematic
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 33 14 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Primitive subcircuits carry no junction areas or wiring. With its
       primitive cells extracted, the VFC fails sensitivity, nonlinearity,
       start-up and, at a crossing, supply current.
     - Blocks those rows.
     - None yet.
     - The rows in ``signoff/pending`` until step 5.

Closing an entry
----------------

An entry is closed when its Covered by cell names a test or run that passes.
Its row in ``signoff/pending``, where it has one, is then removed.
