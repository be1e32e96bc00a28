Design
======

The VFC converts a sensor voltage of 0.6 to 1.8 V into a square wave whose
frequency a microcontroller timer counts. A bootstrapped sample-and-hold
ahead of it holds the sensor voltage during a conversion. The topology, the
operating point and the budgets follow the project plan, "arrangelib: SKY130
analog primitives and a multivibrator VFC", sections Design and Budgets, and
the frequency follows equation (2) of "A Low Power High Sensitivity CMOS
Multivibrator Based Voltage to Frequency Convertor", section II.A.

Neither block is built at this revision. This page records the rules that
each must meet when it is built, where the design reviews fixed a rule that
the plan does not state. Each rule has a row in ``signoff/pending`` until a
passing bench or check covers it.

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
