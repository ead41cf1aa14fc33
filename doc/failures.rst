.. ----------------------------------------------------------------------------
.. failures.rst   design failures met, with cause and fix
.. ----------------------------------------------------------------------------

=====================================
CINDER-BUCK design failures and fixes
=====================================

1 Blocks
========

Each failure below was met in a simulation of the block's own testbench at the typical corner,
unless the entry names another corner. The fix is in the netlist as it stands now.

1.1 Bias and soft-start
-----------------------

The following failures were met on cb_bias and cb_softstart.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - SS stayed at 0 V after EN rose.
     - The IBSS port had no path to the soft-start capacitor.
     - A PMOS pass device, gated by the release logic, connects IBSS to SS and parks IBSS at
       VDDA while SS is held.
   * - BIASOK stayed high through a supply dip to 1.2 V, so SS kept ramping.
     - The beta multiplier still runs at 1.2 V, at 83 % of its current, so the current
       detector alone saw nothing wrong.
     - BIASOK is also gated by a supply monitor, a VDDA/3 PMOS divider against a copy of the
       bias current. It trips at 1.87 V typical (2.11 V slow, 1.53 V fast).
   * - The supply monitor drew 2.7 uA.
     - The wells of its stacked PMOS diodes were tied to their drains, which forward-biased
       the source junctions.
     - Each well is tied to its own source.

1.2 Divider and comparator
--------------------------

The following failures were met on cb_divider and cb_comparator.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Window of 78 mV with a cross-to-diode ratio of 1.8.
     - With the pair in moderate inversion, the fold happens only after the cross device
       leaves triode, which widens the window well beyond the weak-inversion estimate.
     - A ratio of 1.32 gives 40.7 mV.
   * - Lopsided window (22 mV, centred 11 mV below REF).
     - A strong second-stage NMOS on short loads tripped before the latch had folded.
     - The second-stage NMOS is sized to trip near the crossing of the two load nodes.
   * - The 1 V/us delay ramp stopped 18 mV past the trip point, so its delay was not
       measured at a constant slope.
     - The first bench's ramp was too short.
     - The delay ramps run from 100 mV below REF to 100 mV above.
   * - Delay of 208 ns at 0.05 V/us and 76 ns at 1 V/us, against 20 ns. In the loop the
       converter ran at 1.1 MHz with 70 % efficiency at 30 mA.
     - With the cross-coupled pair beside the diode loads of the input pair, the off-side load
       node sits near 50 mV (cross device in triode) and must be charged to the NMOS threshold
       by the small excess input current before regeneration starts. More tail current,
       smaller loads and other current splits gave at best 137 ns.
     - The input pair became a preamplifier of gain about 2, followed by a small PMOS latch
       stage whose cross-coupled NMOS pair runs from its own 16 uA tail. The delay fell to
       17 ns.
   * - Preamplifier into a small latch with the cross pair still beside its diodes gave
       21 to 35 ns.
     - The same dead band as above, on smaller nodes.
     - The cross pair got its own tail.
   * - A preamplifier gain of 3.4 (diodes 5u/10u) did not shorten the delay.
     - Its time constant rose to 6.3 ns.
     - A gain of about 2 was kept.
   * - With 1u/1u diodes and 5u/1u cross devices on their own tail the window was only 0.8 to
       2.4 mV.
     - The loop gain of the cross pair was below one.
     - Cross devices of 2u/0.5u against diodes of 1u/1u.
   * - The cross-pair tail sat in triode and the comparator never tripped.
     - Its mirror had too little headroom under the weak latch diodes.
     - A 2u/4u reference with a 6.4 times copy.
   * - Inductor peak of 630 mA about 31 us after EN in the startup bench (SS near 0.14 V).
     - The preamplifier's outputs sat at an NMOS diode voltage (0.8 V), so with SS or FB below
       about 0.15 V the input devices went into triode, the preamplifier's gain collapsed, and
       the window referred to FB grew to hundreds of mV. The first soft-start pulses ran far
       too long.
     - The diode loads became rppd resistors (two 7.8 kohm units a side) that return through
       one shared 7 kohm resistor, which holds the outputs near 0.3 V. The input devices stay
       saturated with FB or SS at 0 V, and the window with SS at 0.1 V is 41 mV. The
       inductor peak fell to 156 mA.
   * - Resistor loads of 30 kohm gave a window of 6.9 mV.
     - Too much preamplifier gain for the latch's window.
     - Lower load resistance and latch inputs of 4u/0.5u.
   * - Loads of 10.6 kohm straight to AGND gave a 0.6 mV window and 36 ns.
     - The outputs sat near 0.1 V, the latch inputs went into deep triode and the cross
       pair's loop gain fell below one.
     - The shared resistor that lifts the outputs to 0.3 V.
   * - More gain (two 14 kohm units a side, 4u/1u latch inputs) spread the window from 24 to
       59 mV over the corners.
     - The latch window and the preamplifier gain moved apart with temperature.
     - Not taken.

The faster comparator costs offset. Its random offset is about 2.6 mV (one sigma, 11 seeds) at
FB, or about 1.3 % (three sigma) at VOUT, against the 0.45 % share of the plan's DC-error budget,
because the latch stage's own offset is divided only by the preamplifier gain of 2.4. Four times
the latch area brought the delay back to 30 ns, so that was not taken. The specification's 3 %
limit is held by the mismatch run (dc_error_mismatch), not by the budget.

1.3 Non-overlap generator and power switches
--------------------------------------------

The following failures were met on cb_nonoverlap and cb_power.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The transient stopped on its timestep at the first falling SW edge.
     - The model gives every instance a fixed gate resistance (35 ohm NMOS, 15 ohm PMOS)
       whatever its finger count. On one 3 mm or 6 mm instance the inner gate lagged by about
       0.6 V, so MP still conducted while MN conducted in reverse.
     - Each switch is ten devices (m = 10 on the kit's device), which brings the gate
       resistance to 3.5 and 1.5 ohm.
   * - The open-loop bench started far from steady state, and the mean inductor current rang
       from 76 mA to 16 mA.
     - The inductor started at 0 A and the first CMP pulse was a whole one.
     - BIASOK rises during the first pulse and the duty is 1.22/vdd.
   * - The netlist did not read.
     - A subcircuit parameter named ln clashes with ngspice's logarithm.
     - The parameters are lengthn and lengthp.

2 Converter
===========

The following failures were met in the loop benches.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The inductor started at 0.96 A in a loop bench that should start in regulation.
     - The operating point treats the inductor as a short, and with VOUT preset to 1.2 V and
       one switch on, the switch drove the full current into it.
     - SW is preset to VOUT as well, so the operating point has no voltage across the
       inductor and its current starts at 0 A.
   * - Restarting into an output pre-charged to 1.2 V pulled it down to about 0.1 V, with
       -870 mA in the inductor at the slow corner (CI run of commit bfd8b17).
     - The comparator parked its detect node low while disabled, so it woke with CMP high
       before its bias was up. BIASOK rose about 30 ns after EN, while CMP was still high, and
       the short GP pulse that followed armed the low-side enable latch. CMP then went low with
       SS at 0 V, and MN discharged the output.
     - The comparator parks detect high while EN is low, so it wakes with CMP low. The
       inductor current then stays within a few nA until SS reaches FB.
   * - Loop transients stopped on "timestep too small" (5 mA typical at 22.5 us, 30 mA slow
       at 12.5 us, and within 1 to 16 us when the step limit was raised to 2 or 4 ns).
     - Every stop fell on a flip of the comparator's latch, with its two nodes loaded by 5 fF
       of estimated wiring. Most likely, near its fold the latch is close to singular, and so little
       capacitance leaves the matrix nearly singular too at the loop's steps. Looser
       tolerances, more Newton iterations, ideal capacitors in place of cap_cmim, or 0.5 nH
       of ESL on the board capacitors only moved the stop to another flip.
     - The latch nodes carry 20 fF each, the closer estimate for four drains and three gates
       with their wiring. With it the 4 ns stress runs at typical and slow ran to their end.
       The benches also keep gear, reltol 1e-4, abstol 1 nA, vntol 10 uV and 1 Tohm from
       every node to ground. The comparator's delay grew from about 17 ns to 21 to 26 ns.
       The startup bench still stopped once at 31 us with a 2 ns step limit, so it now runs
       with 1 ns, as the loop benches do.
